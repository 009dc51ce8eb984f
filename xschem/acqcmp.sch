v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {integrating currents from the ring bias} 0 -160 0 0 0.3 0.3 {}
C {pfet.sym} 0 0 2 1 {name=NPb model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=pb}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=pb}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {8 fins, diode for the charge source} -60 50 0 0 0.2 0.2 {}
C {nfet.sym} 0 200 0 0 {name=Nb2 model=nmos_rvt l=20n nfin=12}
C {lab_pin.sym} 20 170 0 0 {name=l5 lab=pb}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=vbn}
C {lab_pin.sym} 20 230 0 0 {name=l7 lab=nbm}
C {lab_pin.sym} 20 200 0 0 {name=l8 lab=vss}
T {12 fins, stacked, about three times the ring bias} -60 250 0 0 0.2 0.2 {}
C {nfet.sym} 0 400 0 0 {name=Nb1 model=nmos_rvt l=20n nfin=12}
C {lab_pin.sym} 20 370 0 0 {name=l9 lab=nbm}
C {lab_pin.sym} -20 400 0 0 {name=l10 lab=vbn}
C {lab_pin.sym} 20 430 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l12 lab=vss}
T {12 fins, stacked} -60 450 0 0 0.2 0.2 {}
C {pfet.sym} 300 0 2 1 {name=NPchg model=pmos_lvt l=20n nfin=13}
C {lab_pin.sym} 320 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l14 lab=pb}
C {lab_pin.sym} 320 30 0 0 {name=l15 lab=src_p}
C {lab_pin.sym} 320 0 0 0 {name=l16 lab=vdd}
T {13 fins, 13:8 evens the charge and discharge slopes} 240 50 0 0 0.2 0.2 {}
C {nfet.sym} 300 200 0 0 {name=Ndis2 model=nmos_rvt l=20n nfin=12}
C {lab_pin.sym} 320 170 0 0 {name=l17 lab=src_n}
C {lab_pin.sym} 280 200 0 0 {name=l18 lab=vbn}
C {lab_pin.sym} 320 230 0 0 {name=l19 lab=dism}
C {lab_pin.sym} 320 200 0 0 {name=l20 lab=vss}
T {8 fins, stacked as nb, discharge source} 240 250 0 0 0.2 0.2 {}
C {nfet.sym} 300 400 0 0 {name=Ndis1 model=nmos_rvt l=20n nfin=12}
C {lab_pin.sym} 320 370 0 0 {name=l21 lab=dism}
C {lab_pin.sym} 280 400 0 0 {name=l22 lab=vbn}
C {lab_pin.sym} 320 430 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 320 400 0 0 {name=l24 lab=vss}
T {12 fins, stacked} 240 450 0 0 0.2 0.2 {}
T {integrator: charged by up and not dn, discharged by dn and not up} 600 -160 0 0 0.3 0.3 {}
C {pfet.sym} 600 0 2 1 {name=Npdn model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 620 -30 0 0 {name=l25 lab=src_p}
C {lab_pin.sym} 580 0 0 0 {name=l26 lab=dn}
C {lab_pin.sym} 620 30 0 0 {name=l27 lab=mid_p}
C {lab_pin.sym} 620 0 0 0 {name=l28 lab=vdd}
T {2 fins, blocks charge while dn is high} 540 50 0 0 0.2 0.2 {}
C {pfet.sym} 600 200 2 1 {name=Npup model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 620 170 0 0 {name=l29 lab=mid_p}
C {lab_pin.sym} 580 200 0 0 {name=l30 lab=up_b}
C {lab_pin.sym} 620 230 0 0 {name=l31 lab=vint}
C {lab_pin.sym} 620 200 0 0 {name=l32 lab=vdd}
T {2 fins regular vt, since low vt leaks into vint at 125 c} 540 250 0 0 0.2 0.2 {}
C {nfet.sym} 600 400 0 0 {name=Nndn model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 620 370 0 0 {name=l33 lab=vint}
C {lab_pin.sym} 580 400 0 0 {name=l34 lab=dn}
C {lab_pin.sym} 620 430 0 0 {name=l35 lab=mid_n}
C {lab_pin.sym} 620 400 0 0 {name=l36 lab=vss}
T {2 fins regular vt for leakage, as npup} 540 450 0 0 0.2 0.2 {}
C {nfet.sym} 600 600 0 0 {name=Nnup model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 620 570 0 0 {name=l37 lab=mid_n}
C {lab_pin.sym} 580 600 0 0 {name=l38 lab=up_b}
C {lab_pin.sym} 620 630 0 0 {name=l39 lab=src_n}
C {lab_pin.sym} 620 600 0 0 {name=l40 lab=vss}
T {2 fins, blocks discharge while up is high} 540 650 0 0 0.2 0.2 {}
C {capa.sym} 900 300 0 0 {name=Cint value="\{2f*cscale\}" m=1}
C {lab_pin.sym} 900 270 0 0 {name=l41 lab=vint}
C {lab_pin.sym} 900 330 0 0 {name=l42 lab=vss}
T {sets t with the ring bias and the schmitt window} 840 350 0 0 0.2 0.2 {}
C {capa.sym} 900 600 0 0 {name=Ctrim value="\{0.15f*cscale\}" m=1}
C {lab_pin.sym} 900 570 0 0 {name=l300 lab=mid_p}
C {lab_pin.sym} 900 630 0 0 {name=l301 lab=vss}
T {mid_p returns this charge to vint each cycle, which sets the zero on the pump's own balance point. 0.15 fF centres it at every corner with the balanced PFD} 840 650 0 0 0.2 0.2 {}
T {mid level and clear} 1200 -160 0 0 0.3 0.3 {}
C {pfet.sym} 1200 0 2 1 {name=NPr1 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1220 -30 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l44 lab=vmid}
C {lab_pin.sym} 1220 30 0 0 {name=l45 lab=pr}
C {lab_pin.sym} 1220 0 0 0 {name=l46 lab=vdd}
T {replica of the schmitt input stack sets the mid level} 1140 50 0 0 0.2 0.2 {}
C {pfet.sym} 1200 200 2 1 {name=NPr2 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1220 170 0 0 {name=l47 lab=pr}
C {lab_pin.sym} 1180 200 0 0 {name=l48 lab=vmid}
C {lab_pin.sym} 1220 230 0 0 {name=l49 lab=vmid}
C {lab_pin.sym} 1220 200 0 0 {name=l50 lab=vdd}
T {replica, 8 fins} 1140 250 0 0 0.2 0.2 {}
C {nfet.sym} 1200 400 0 0 {name=Nr2 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1220 370 0 0 {name=l51 lab=vmid}
C {lab_pin.sym} 1180 400 0 0 {name=l52 lab=vmid}
C {lab_pin.sym} 1220 430 0 0 {name=l53 lab=nr}
C {lab_pin.sym} 1220 400 0 0 {name=l54 lab=vss}
T {replica, 8 fins} 1140 450 0 0 0.2 0.2 {}
C {nfet.sym} 1200 600 0 0 {name=Nr1 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1220 570 0 0 {name=l55 lab=nr}
C {lab_pin.sym} 1180 600 0 0 {name=l56 lab=vmid}
C {lab_pin.sym} 1220 630 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 1220 600 0 0 {name=l58 lab=vss}
T {replica, 8 fins} 1140 650 0 0 0.2 0.2 {}
C {pfet.sym} 1500 200 2 1 {name=NPclr2 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1520 170 0 0 {name=l59 lab=vmid}
C {lab_pin.sym} 1480 200 0 0 {name=l60 lab=clr_b}
C {lab_pin.sym} 1520 230 0 0 {name=l61 lab=vint}
C {lab_pin.sym} 1520 200 0 0 {name=l62 lab=vdd}
T {pairs with nclr so their charge at release cancels} 1440 250 0 0 0.2 0.2 {}
C {nfet.sym} 1500 400 0 0 {name=Nclr model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1520 370 0 0 {name=l63 lab=vint}
C {lab_pin.sym} 1480 400 0 0 {name=l64 lab=clr}
C {lab_pin.sym} 1520 430 0 0 {name=l65 lab=vmid}
C {lab_pin.sym} 1520 400 0 0 {name=l66 lab=vss}
T {resets the integrator in well under a cycle} 1440 450 0 0 0.2 0.2 {}
C {pfet.sym} 1800 200 2 1 {name=NPclr model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1820 170 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 1780 200 0 0 {name=l68 lab=clr}
C {lab_pin.sym} 1820 230 0 0 {name=l69 lab=clr_b}
C {lab_pin.sym} 1820 200 0 0 {name=l70 lab=vdd}
T {minimum} 1740 250 0 0 0.2 0.2 {}
C {nfet.sym} 1800 400 0 0 {name=Nclrb model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1820 370 0 0 {name=l71 lab=clr_b}
C {lab_pin.sym} 1780 400 0 0 {name=l72 lab=clr}
C {lab_pin.sym} 1820 430 0 0 {name=l73 lab=vss}
C {lab_pin.sym} 1820 400 0 0 {name=l74 lab=vss}
T {minimum} 1740 450 0 0 0.2 0.2 {}
T {schmitt trigger at vmid + t, add side} 2100 -160 0 0 0.3 0.3 {}
C {pfet.sym} 2100 0 2 1 {name=NPa1 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 2120 -30 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 2080 0 0 0 {name=l76 lab=vint}
C {lab_pin.sym} 2120 30 0 0 {name=l77 lab=pa}
C {lab_pin.sym} 2120 0 0 0 {name=l78 lab=vdd}
T {input stack, 8 fins} 2040 50 0 0 0.2 0.2 {}
C {pfet.sym} 2100 200 2 1 {name=NPa2 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 2120 170 0 0 {name=l79 lab=pa}
C {lab_pin.sym} 2080 200 0 0 {name=l80 lab=vint}
C {lab_pin.sym} 2120 230 0 0 {name=l81 lab=add_b}
C {lab_pin.sym} 2120 200 0 0 {name=l82 lab=vdd}
T {input stack, 8 fins} 2040 250 0 0 0.2 0.2 {}
C {nfet.sym} 2100 400 0 0 {name=Na2 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 2120 370 0 0 {name=l83 lab=add_b}
C {lab_pin.sym} 2080 400 0 0 {name=l84 lab=vint}
C {lab_pin.sym} 2120 430 0 0 {name=l85 lab=na}
C {lab_pin.sym} 2120 400 0 0 {name=l86 lab=vss}
T {16 fins narrow the rising window to match the slower charge} 2040 450 0 0 0.2 0.2 {}
C {nfet.sym} 2100 600 0 0 {name=Na1 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 2120 570 0 0 {name=l87 lab=na}
C {lab_pin.sym} 2080 600 0 0 {name=l88 lab=vint}
C {lab_pin.sym} 2120 630 0 0 {name=l89 lab=vss}
C {lab_pin.sym} 2120 600 0 0 {name=l90 lab=vss}
T {16 fins, as na2} 2040 650 0 0 0.2 0.2 {}
C {nfet.sym} 2400 400 0 0 {name=Na3 model=nmos_rvt l=20n nfin=8}
C {lab_pin.sym} 2420 370 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 2380 400 0 0 {name=l92 lab=add_b}
C {lab_pin.sym} 2420 430 0 0 {name=l93 lab=na}
C {lab_pin.sym} 2420 400 0 0 {name=l94 lab=vss}
T {8 fins against the 16-fin na1 set t on the rising side} 2340 450 0 0 0.2 0.2 {}
C {pfet.sym} 2400 200 2 1 {name=NPa3 model=pmos_rvt l=20n nfin=8}
C {lab_pin.sym} 2420 170 0 0 {name=l95 lab=pa}
C {lab_pin.sym} 2380 200 0 0 {name=l96 lab=add_b}
C {lab_pin.sym} 2420 230 0 0 {name=l97 lab=vss}
C {lab_pin.sym} 2420 200 0 0 {name=l98 lab=vdd}
T {feedback, 8 fins} 2340 250 0 0 0.2 0.2 {}
C {pfet.sym} 2400 0 2 1 {name=NPforce model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2420 -30 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 2380 0 0 0 {name=l100 lab=clr_b}
C {lab_pin.sym} 2420 30 0 0 {name=l101 lab=add_b}
C {lab_pin.sym} 2420 0 0 0 {name=l102 lab=vdd}
T {forces the untripped state during clr} 2340 50 0 0 0.2 0.2 {}
T {schmitt trigger at vmid - t, sub side} 2700 -160 0 0 0.3 0.3 {}
C {pfet.sym} 2700 0 2 1 {name=NPs1 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 2720 -30 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 2680 0 0 0 {name=l104 lab=vint}
C {lab_pin.sym} 2720 30 0 0 {name=l105 lab=ps}
C {lab_pin.sym} 2720 0 0 0 {name=l106 lab=vdd}
T {input stack, same as the add side} 2640 50 0 0 0.2 0.2 {}
C {pfet.sym} 2700 200 2 1 {name=NPs2 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 2720 170 0 0 {name=l107 lab=ps}
C {lab_pin.sym} 2680 200 0 0 {name=l108 lab=vint}
C {lab_pin.sym} 2720 230 0 0 {name=l109 lab=sub}
C {lab_pin.sym} 2720 200 0 0 {name=l110 lab=vdd}
T {input stack, 8 fins} 2640 250 0 0 0.2 0.2 {}
C {nfet.sym} 2700 400 0 0 {name=Ns2 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 2720 370 0 0 {name=l111 lab=sub}
C {lab_pin.sym} 2680 400 0 0 {name=l112 lab=vint}
C {lab_pin.sym} 2720 430 0 0 {name=l113 lab=ns}
C {lab_pin.sym} 2720 400 0 0 {name=l114 lab=vss}
T {input stack, 8 fins} 2640 450 0 0 0.2 0.2 {}
C {nfet.sym} 2700 600 0 0 {name=Ns1 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 2720 570 0 0 {name=l115 lab=ns}
C {lab_pin.sym} 2680 600 0 0 {name=l116 lab=vint}
C {lab_pin.sym} 2720 630 0 0 {name=l117 lab=vss}
C {lab_pin.sym} 2720 600 0 0 {name=l118 lab=vss}
T {input stack, 8 fins} 2640 650 0 0 0.2 0.2 {}
C {pfet.sym} 3000 200 2 1 {name=NPs3 model=pmos_rvt l=20n nfin=8}
C {lab_pin.sym} 3020 170 0 0 {name=l119 lab=ps}
C {lab_pin.sym} 2980 200 0 0 {name=l120 lab=sub}
C {lab_pin.sym} 3020 230 0 0 {name=l121 lab=vss}
C {lab_pin.sym} 3020 200 0 0 {name=l122 lab=vdd}
T {8 fins against nps1 set t on the falling side} 2940 250 0 0 0.2 0.2 {}
C {nfet.sym} 3000 400 0 0 {name=Ns3 model=nmos_rvt l=20n nfin=8}
C {lab_pin.sym} 3020 370 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 2980 400 0 0 {name=l124 lab=sub}
C {lab_pin.sym} 3020 430 0 0 {name=l125 lab=ns}
C {lab_pin.sym} 3020 400 0 0 {name=l126 lab=vss}
T {feedback, 8 fins} 2940 450 0 0 0.2 0.2 {}
C {nfet.sym} 3000 600 0 0 {name=Nforce model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 3020 570 0 0 {name=l127 lab=sub}
C {lab_pin.sym} 2980 600 0 0 {name=l128 lab=clr}
C {lab_pin.sym} 3020 630 0 0 {name=l129 lab=vss}
C {lab_pin.sym} 3020 600 0 0 {name=l130 lab=vss}
T {forces the untripped state during clr} 2940 650 0 0 0.2 0.2 {}
T {outputs} 3300 -160 0 0 0.3 0.3 {}
C {pfet.sym} 3300 0 2 1 {name=NPadd model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 3320 -30 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 3280 0 0 0 {name=l132 lab=add_b}
C {lab_pin.sym} 3320 30 0 0 {name=l133 lab=add}
C {lab_pin.sym} 3320 0 0 0 {name=l134 lab=vdd}
T {minimum} 3240 50 0 0 0.2 0.2 {}
C {nfet.sym} 3300 200 0 0 {name=Nadd model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 3320 170 0 0 {name=l135 lab=add}
C {lab_pin.sym} 3280 200 0 0 {name=l136 lab=add_b}
C {lab_pin.sym} 3320 230 0 0 {name=l137 lab=vss}
C {lab_pin.sym} 3320 200 0 0 {name=l138 lab=vss}
T {minimum} 3240 250 0 0 0.2 0.2 {}
C {pfet.sym} 3600 0 2 1 {name=NPby1 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 3620 -30 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} 3580 0 0 0 {name=l140 lab=add}
C {lab_pin.sym} 3620 30 0 0 {name=l141 lab=by}
C {lab_pin.sym} 3620 0 0 0 {name=l142 lab=vdd}
T {series pair} 3540 50 0 0 0.2 0.2 {}
C {pfet.sym} 3600 200 2 1 {name=NPby2 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 3620 170 0 0 {name=l143 lab=by}
C {lab_pin.sym} 3580 200 0 0 {name=l144 lab=sub}
C {lab_pin.sym} 3620 230 0 0 {name=l145 lab=bypass}
C {lab_pin.sym} 3620 200 0 0 {name=l146 lab=vdd}
T {series pair} 3540 250 0 0 0.2 0.2 {}
C {nfet.sym} 3600 400 0 0 {name=Nby1 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 3620 370 0 0 {name=l147 lab=bypass}
C {lab_pin.sym} 3580 400 0 0 {name=l148 lab=add}
C {lab_pin.sym} 3620 430 0 0 {name=l149 lab=vss}
C {lab_pin.sym} 3620 400 0 0 {name=l150 lab=vss}
T {minimum} 3540 450 0 0 0.2 0.2 {}
C {nfet.sym} 3900 400 0 0 {name=Nby2 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 3920 370 0 0 {name=l151 lab=bypass}
C {lab_pin.sym} 3880 400 0 0 {name=l152 lab=sub}
C {lab_pin.sym} 3920 430 0 0 {name=l153 lab=vss}
C {lab_pin.sym} 3920 400 0 0 {name=l154 lab=vss}
T {minimum} 3840 450 0 0 0.2 0.2 {}
T {input load dummies, outputs private} 0 800 0 0 0.3 0.3 {}
C {pfet.sym} 0 1000 2 1 {name=Npdmy1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 970 0 0 {name=l155 lab=vdd}
C {lab_pin.sym} -20 1000 0 0 {name=l156 lab=up}
C {lab_pin.sym} 20 1030 0 0 {name=l157 lab=dmy1}
C {lab_pin.sym} 20 1000 0 0 {name=l158 lab=vdd}
T {matches the load of up_b} -60 1050 0 0 0.2 0.2 {}
C {nfet.sym} 0 1200 0 0 {name=Nndmy1 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 1170 0 0 {name=l159 lab=dmy1}
C {lab_pin.sym} -20 1200 0 0 {name=l160 lab=up}
C {lab_pin.sym} 20 1230 0 0 {name=l161 lab=vss}
C {lab_pin.sym} 20 1200 0 0 {name=l162 lab=vss}
T {matches the load of up_b} -60 1250 0 0 0.2 0.2 {}
C {pfet.sym} 300 1000 2 1 {name=Npdmy2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 320 970 0 0 {name=l163 lab=vdd}
C {lab_pin.sym} 280 1000 0 0 {name=l164 lab=dn_b}
C {lab_pin.sym} 320 1030 0 0 {name=l165 lab=dmy2}
C {lab_pin.sym} 320 1000 0 0 {name=l166 lab=vdd}
T {matches the load of dn} 240 1050 0 0 0.2 0.2 {}
C {nfet.sym} 300 1200 0 0 {name=Nndmy2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 320 1170 0 0 {name=l167 lab=dmy2}
C {lab_pin.sym} 280 1200 0 0 {name=l168 lab=dn_b}
C {lab_pin.sym} 320 1230 0 0 {name=l169 lab=vss}
C {lab_pin.sym} 320 1200 0 0 {name=l170 lab=vss}
T {matches the load of dn} 240 1250 0 0 0.2 0.2 {}
C {wcap.sym} 0 1600 0 0 {name=Cw_add value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 0 1570 0 0 {name=l171 lab=add}
C {lab_pin.sym} 0 1630 0 0 {name=l172 lab=vss}
C {wcap.sym} 200 1600 0 0 {name=Cw_add_b value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 200 1570 0 0 {name=l173 lab=add_b}
C {lab_pin.sym} 200 1630 0 0 {name=l174 lab=vss}
C {wcap.sym} 400 1600 0 0 {name=Cw_by value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 400 1570 0 0 {name=l175 lab=by}
C {lab_pin.sym} 400 1630 0 0 {name=l176 lab=vss}
C {wcap.sym} 600 1600 0 0 {name=Cw_clr_b value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 600 1570 0 0 {name=l177 lab=clr_b}
C {lab_pin.sym} 600 1630 0 0 {name=l178 lab=vss}
C {wcap.sym} 800 1600 0 0 {name=Cw_dism value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 800 1570 0 0 {name=l179 lab=dism}
C {lab_pin.sym} 800 1630 0 0 {name=l180 lab=vss}
C {wcap.sym} 1000 1600 0 0 {name=Cw_dmy1 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 1000 1570 0 0 {name=l181 lab=dmy1}
C {lab_pin.sym} 1000 1630 0 0 {name=l182 lab=vss}
C {wcap.sym} 1200 1600 0 0 {name=Cw_dmy2 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 1200 1570 0 0 {name=l183 lab=dmy2}
C {lab_pin.sym} 1200 1630 0 0 {name=l184 lab=vss}
C {wcap.sym} 1400 1600 0 0 {name=Cw_mid_n value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 1400 1570 0 0 {name=l185 lab=mid_n}
C {lab_pin.sym} 1400 1630 0 0 {name=l186 lab=vss}
C {wcap.sym} 1600 1600 0 0 {name=Cw_mid_p value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 1600 1570 0 0 {name=l187 lab=mid_p}
C {lab_pin.sym} 1600 1630 0 0 {name=l188 lab=vss}
C {wcap.sym} 1800 1600 0 0 {name=Cw_na value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 1800 1570 0 0 {name=l189 lab=na}
C {lab_pin.sym} 1800 1630 0 0 {name=l190 lab=vss}
C {wcap.sym} 2000 1600 0 0 {name=Cw_nbm value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 2000 1570 0 0 {name=l191 lab=nbm}
C {lab_pin.sym} 2000 1630 0 0 {name=l192 lab=vss}
C {wcap.sym} 2200 1600 0 0 {name=Cw_nr value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 2200 1570 0 0 {name=l193 lab=nr}
C {lab_pin.sym} 2200 1630 0 0 {name=l194 lab=vss}
C {wcap.sym} 2400 1600 0 0 {name=Cw_ns value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 2400 1570 0 0 {name=l195 lab=ns}
C {lab_pin.sym} 2400 1630 0 0 {name=l196 lab=vss}
C {wcap.sym} 2600 1600 0 0 {name=Cw_pa value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 2600 1570 0 0 {name=l197 lab=pa}
C {lab_pin.sym} 2600 1630 0 0 {name=l198 lab=vss}
C {wcap.sym} 2800 1600 0 0 {name=Cw_pb value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 2800 1570 0 0 {name=l199 lab=pb}
C {lab_pin.sym} 2800 1630 0 0 {name=l200 lab=vss}
C {wcap.sym} 3000 1600 0 0 {name=Cw_pr value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 3000 1570 0 0 {name=l201 lab=pr}
C {lab_pin.sym} 3000 1630 0 0 {name=l202 lab=vss}
C {wcap.sym} 3200 1600 0 0 {name=Cw_ps value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 3200 1570 0 0 {name=l203 lab=ps}
C {lab_pin.sym} 3200 1630 0 0 {name=l204 lab=vss}
C {wcap.sym} 3400 1600 0 0 {name=Cw_src_n value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 3400 1570 0 0 {name=l205 lab=src_n}
C {lab_pin.sym} 3400 1630 0 0 {name=l206 lab=vss}
C {wcap.sym} 3600 1600 0 0 {name=Cw_src_p value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 3600 1570 0 0 {name=l207 lab=src_p}
C {lab_pin.sym} 3600 1630 0 0 {name=l208 lab=vss}
C {wcap.sym} 3800 1600 0 0 {name=Cw_vint value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 3800 1570 0 0 {name=l209 lab=vint}
C {lab_pin.sym} 3800 1630 0 0 {name=l210 lab=vss}
C {wcap.sym} 4000 1600 0 0 {name=Cw_vmid value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 4000 1570 0 0 {name=l211 lab=vmid}
C {lab_pin.sym} 4000 1630 0 0 {name=l212 lab=vss}
C {ipin.sym} -600 0 0 0 {name=p1 lab=up}
C {ipin.sym} -600 60 0 0 {name=p2 lab=up_b}
C {ipin.sym} -600 120 0 0 {name=p3 lab=dn}
C {ipin.sym} -600 180 0 0 {name=p4 lab=dn_b}
C {ipin.sym} -600 240 0 0 {name=p5 lab=clr}
C {ipin.sym} -600 300 0 0 {name=p6 lab=vbn}
C {opin.sym} -600 360 0 0 {name=p7 lab=sub}
C {opin.sym} -600 420 0 0 {name=p8 lab=bypass}
C {iopin.sym} -600 480 0 0 {name=p9 lab=vdd}
C {iopin.sym} -600 540 0 0 {name=p10 lab=vss}
