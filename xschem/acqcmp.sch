v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {res.sym} 0 0 0 0 {name=Rb value="\{40k*rscale\}" m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=nb}
T {sets about 10 ua with nb near 0.26 v} 20 -70 0 0 0.2 0.2 {}
C {nfet.sym} 300 0 0 0 {name=Nb model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 320 -30 0 0 {name=l3 lab=nb}
C {lab_pin.sym} 280 0 0 0 {name=l4 lab=nb}
C {lab_pin.sym} 320 30 0 0 {name=l5 lab=vss}
C {lab_pin.sym} 320 0 0 0 {name=l6 lab=vss}
T {slvt keeps vgs low so the current follows vdd/r} 330 -70 0 0 0.2 0.2 {}
C {nfet.sym} 600 0 0 0 {name=Nmir model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 620 -30 0 0 {name=l7 lab=pb}
C {lab_pin.sym} 580 0 0 0 {name=l8 lab=nb}
C {lab_pin.sym} 620 30 0 0 {name=l9 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=vss}
T {1:1 copy feeding the pmos diode} 630 -70 0 0 0.2 0.2 {}
C {pfet.sym} 900 0 0 0 {name=NPb model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 920 -30 0 0 {name=l11 lab=pb}
C {lab_pin.sym} 880 0 0 0 {name=l12 lab=pb}
C {lab_pin.sym} 920 30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 920 0 0 0 {name=l14 lab=vdd}
T {diode for the charge source} 930 -70 0 0 0.2 0.2 {}
C {pfet.sym} 1200 0 0 0 {name=NPchg model=pmos_slvt l=20n nfin=6}
C {lab_pin.sym} 1220 -30 0 0 {name=l15 lab=src_p}
C {lab_pin.sym} 1180 0 0 0 {name=l16 lab=pb}
C {lab_pin.sym} 1220 30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1220 0 0 0 {name=l18 lab=vdd}
T {2.5x makes up for the drop across the pmos switches} 1230 -70 0 0 0.2 0.2 {}
C {nfet.sym} 1500 0 0 0 {name=Ndis model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 1520 -30 0 0 {name=l19 lab=src_n}
C {lab_pin.sym} 1480 0 0 0 {name=l20 lab=nb}
C {lab_pin.sym} 1520 30 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 1520 0 0 0 {name=l22 lab=vss}
T {2x for 20 ua} 1530 -70 0 0 0.2 0.2 {}
C {pfet.sym} 1800 0 0 0 {name=Npup model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1820 -30 0 0 {name=l23 lab=vint}
C {lab_pin.sym} 1780 0 0 0 {name=l24 lab=up_b}
C {lab_pin.sym} 1820 30 0 0 {name=l25 lab=mid_p}
C {lab_pin.sym} 1820 0 0 0 {name=l26 lab=vdd}
T {lvt, since slvt leaks 50 na into vint at 125 c} 1830 -70 0 0 0.2 0.2 {}
C {pfet.sym} 2100 0 0 0 {name=Npdn model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 2120 -30 0 0 {name=l27 lab=mid_p}
C {lab_pin.sym} 2080 0 0 0 {name=l28 lab=dn}
C {lab_pin.sym} 2120 30 0 0 {name=l29 lab=src_p}
C {lab_pin.sym} 2120 0 0 0 {name=l30 lab=vdd}
T {blocks charge while dn is high} 2130 -70 0 0 0.2 0.2 {}
C {nfet.sym} 0 300 0 0 {name=Nndn model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 270 0 0 {name=l31 lab=vint}
C {lab_pin.sym} -20 300 0 0 {name=l32 lab=dn}
C {lab_pin.sym} 20 330 0 0 {name=l33 lab=mid_n}
C {lab_pin.sym} 20 300 0 0 {name=l34 lab=vss}
T {lvt for leakage, as npup} 30 230 0 0 0.2 0.2 {}
C {nfet.sym} 300 300 0 0 {name=Nnup model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 320 270 0 0 {name=l35 lab=mid_n}
C {lab_pin.sym} 280 300 0 0 {name=l36 lab=up_b}
C {lab_pin.sym} 320 330 0 0 {name=l37 lab=src_n}
C {lab_pin.sym} 320 300 0 0 {name=l38 lab=vss}
T {blocks discharge while up is high} 330 230 0 0 0.2 0.2 {}
C {capa.sym} 600 300 0 0 {name=Cint value="\{19f*cscale\}" m=1}
C {lab_pin.sym} 600 270 0 0 {name=l39 lab=vint}
C {lab_pin.sym} 600 330 0 0 {name=l40 lab=vss}
T {sets t near 6 ps a cycle with 20 ua and a 45 mv window} 620 230 0 0 0.2 0.2 {}
C {pfet.sym} 900 300 0 0 {name=NPref model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 920 270 0 0 {name=l41 lab=vmid}
C {lab_pin.sym} 880 300 0 0 {name=l42 lab=vmid}
C {lab_pin.sym} 920 330 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 920 300 0 0 {name=l44 lab=vdd}
T {replica of the schmitt input pair sets the mid level} 930 230 0 0 0.2 0.2 {}
C {nfet.sym} 1200 300 0 0 {name=Nref model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 270 0 0 {name=l45 lab=vmid}
C {lab_pin.sym} 1180 300 0 0 {name=l46 lab=vmid}
C {lab_pin.sym} 1220 330 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1220 300 0 0 {name=l48 lab=vss}
T {replica of the schmitt input pair} 1230 230 0 0 0.2 0.2 {}
C {nfet.sym} 1500 300 0 0 {name=Nclr model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1520 270 0 0 {name=l49 lab=vint}
C {lab_pin.sym} 1480 300 0 0 {name=l50 lab=clr}
C {lab_pin.sym} 1520 330 0 0 {name=l51 lab=vmid}
C {lab_pin.sym} 1520 300 0 0 {name=l52 lab=vss}
T {resets the integrator in well under a cycle} 1530 230 0 0 0.2 0.2 {}
C {pfet.sym} 1800 300 0 0 {name=NPclr2 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1820 270 0 0 {name=l53 lab=vint}
C {lab_pin.sym} 1780 300 0 0 {name=l54 lab=clr_b}
C {lab_pin.sym} 1820 330 0 0 {name=l55 lab=vmid}
C {lab_pin.sym} 1820 300 0 0 {name=l56 lab=vdd}
T {pairs with nclr so their charge at release cancels} 1830 230 0 0 0.2 0.2 {}
C {pfet.sym} 2100 300 0 0 {name=NPclr model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2120 270 0 0 {name=l57 lab=clr_b}
C {lab_pin.sym} 2080 300 0 0 {name=l58 lab=clr}
C {lab_pin.sym} 2120 330 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 2120 300 0 0 {name=l60 lab=vdd}
T {minimum} 2130 230 0 0 0.2 0.2 {}
C {nfet.sym} 0 600 0 0 {name=Nclrb model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 570 0 0 {name=l61 lab=clr_b}
C {lab_pin.sym} -20 600 0 0 {name=l62 lab=clr}
C {lab_pin.sym} 20 630 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l64 lab=vss}
T {minimum} 30 530 0 0 0.2 0.2 {}
C {pfet.sym} 300 600 0 0 {name=NPa1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 320 570 0 0 {name=l65 lab=pa}
C {lab_pin.sym} 280 600 0 0 {name=l66 lab=vint}
C {lab_pin.sym} 320 630 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 320 600 0 0 {name=l68 lab=vdd}
T {input pair sets the window with the feedback ratio} 330 530 0 0 0.2 0.2 {}
C {pfet.sym} 600 600 0 0 {name=NPa2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 570 0 0 {name=l69 lab=add_b}
C {lab_pin.sym} 580 600 0 0 {name=l70 lab=vint}
C {lab_pin.sym} 620 630 0 0 {name=l71 lab=pa}
C {lab_pin.sym} 620 600 0 0 {name=l72 lab=vdd}
T {input pair} 630 530 0 0 0.2 0.2 {}
C {nfet.sym} 900 600 0 0 {name=Na2 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 920 570 0 0 {name=l73 lab=add_b}
C {lab_pin.sym} 880 600 0 0 {name=l74 lab=vint}
C {lab_pin.sym} 920 630 0 0 {name=l75 lab=na}
C {lab_pin.sym} 920 600 0 0 {name=l76 lab=vss}
T {3 fins pull the rising threshold down to match the sub side} 930 530 0 0 0.2 0.2 {}
C {nfet.sym} 1200 600 0 0 {name=Na1 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 570 0 0 {name=l77 lab=na}
C {lab_pin.sym} 1180 600 0 0 {name=l78 lab=vint}
C {lab_pin.sym} 1220 630 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1220 600 0 0 {name=l80 lab=vss}
T {input pair} 1230 530 0 0 0.2 0.2 {}
C {nfet.sym} 1500 600 0 0 {name=Na3 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1520 570 0 0 {name=l81 lab=na}
C {lab_pin.sym} 1480 600 0 0 {name=l82 lab=add_b}
C {lab_pin.sym} 1520 630 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 1520 600 0 0 {name=l84 lab=vss}
T {one rvt fin against the lvt pair sets about 45 mv} 1530 530 0 0 0.2 0.2 {}
C {pfet.sym} 1800 600 0 0 {name=NPa3 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1820 570 0 0 {name=l85 lab=pa}
C {lab_pin.sym} 1780 600 0 0 {name=l86 lab=add_b}
C {lab_pin.sym} 1820 630 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1820 600 0 0 {name=l88 lab=vdd}
T {feedback} 1830 530 0 0 0.2 0.2 {}
C {pfet.sym} 2100 600 0 0 {name=NPforce model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2120 570 0 0 {name=l89 lab=add_b}
C {lab_pin.sym} 2080 600 0 0 {name=l90 lab=clr_b}
C {lab_pin.sym} 2120 630 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 2120 600 0 0 {name=l92 lab=vdd}
T {forces the untripped state during clr} 2130 530 0 0 0.2 0.2 {}
C {pfet.sym} 0 900 0 0 {name=NPs1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 870 0 0 {name=l93 lab=ps}
C {lab_pin.sym} -20 900 0 0 {name=l94 lab=vint}
C {lab_pin.sym} 20 930 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 20 900 0 0 {name=l96 lab=vdd}
T {input pair, same as the add side} 30 830 0 0 0.2 0.2 {}
C {pfet.sym} 300 900 0 0 {name=NPs2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 320 870 0 0 {name=l97 lab=sub}
C {lab_pin.sym} 280 900 0 0 {name=l98 lab=vint}
C {lab_pin.sym} 320 930 0 0 {name=l99 lab=ps}
C {lab_pin.sym} 320 900 0 0 {name=l100 lab=vdd}
T {input pair} 330 830 0 0 0.2 0.2 {}
C {nfet.sym} 600 900 0 0 {name=Ns2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 870 0 0 {name=l101 lab=sub}
C {lab_pin.sym} 580 900 0 0 {name=l102 lab=vint}
C {lab_pin.sym} 620 930 0 0 {name=l103 lab=ns}
C {lab_pin.sym} 620 900 0 0 {name=l104 lab=vss}
T {input pair} 630 830 0 0 0.2 0.2 {}
C {nfet.sym} 900 900 0 0 {name=Ns1 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 920 870 0 0 {name=l105 lab=ns}
C {lab_pin.sym} 880 900 0 0 {name=l106 lab=vint}
C {lab_pin.sym} 920 930 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 920 900 0 0 {name=l108 lab=vss}
T {input pair} 930 830 0 0 0.2 0.2 {}
C {nfet.sym} 1200 900 0 0 {name=Ns3 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1220 870 0 0 {name=l109 lab=ns}
C {lab_pin.sym} 1180 900 0 0 {name=l110 lab=sub}
C {lab_pin.sym} 1220 930 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 1220 900 0 0 {name=l112 lab=vss}
T {feedback} 1230 830 0 0 0.2 0.2 {}
C {pfet.sym} 1500 900 0 0 {name=NPs3 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1520 870 0 0 {name=l113 lab=ps}
C {lab_pin.sym} 1480 900 0 0 {name=l114 lab=sub}
C {lab_pin.sym} 1520 930 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 1520 900 0 0 {name=l116 lab=vdd}
T {feedback} 1530 830 0 0 0.2 0.2 {}
C {nfet.sym} 1800 900 0 0 {name=Nforce model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1820 870 0 0 {name=l117 lab=sub}
C {lab_pin.sym} 1780 900 0 0 {name=l118 lab=clr}
C {lab_pin.sym} 1820 930 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 1820 900 0 0 {name=l120 lab=vss}
T {forces the untripped state during clr} 1830 830 0 0 0.2 0.2 {}
C {pfet.sym} 2100 900 0 0 {name=NPadd model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2120 870 0 0 {name=l121 lab=add}
C {lab_pin.sym} 2080 900 0 0 {name=l122 lab=add_b}
C {lab_pin.sym} 2120 930 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 2120 900 0 0 {name=l124 lab=vdd}
T {minimum} 2130 830 0 0 0.2 0.2 {}
C {nfet.sym} 0 1200 0 0 {name=Nadd model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 1170 0 0 {name=l125 lab=add}
C {lab_pin.sym} -20 1200 0 0 {name=l126 lab=add_b}
C {lab_pin.sym} 20 1230 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 20 1200 0 0 {name=l128 lab=vss}
T {minimum} 30 1130 0 0 0.2 0.2 {}
C {pfet.sym} 300 1200 0 0 {name=NPby1 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 320 1170 0 0 {name=l129 lab=by}
C {lab_pin.sym} 280 1200 0 0 {name=l130 lab=add}
C {lab_pin.sym} 320 1230 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 320 1200 0 0 {name=l132 lab=vdd}
T {series pair} 330 1130 0 0 0.2 0.2 {}
C {pfet.sym} 600 1200 0 0 {name=NPby2 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 620 1170 0 0 {name=l133 lab=bypass}
C {lab_pin.sym} 580 1200 0 0 {name=l134 lab=sub}
C {lab_pin.sym} 620 1230 0 0 {name=l135 lab=by}
C {lab_pin.sym} 620 1200 0 0 {name=l136 lab=vdd}
T {series pair} 630 1130 0 0 0.2 0.2 {}
C {nfet.sym} 900 1200 0 0 {name=Nby1 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 920 1170 0 0 {name=l137 lab=bypass}
C {lab_pin.sym} 880 1200 0 0 {name=l138 lab=add}
C {lab_pin.sym} 920 1230 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 920 1200 0 0 {name=l140 lab=vss}
T {minimum} 930 1130 0 0 0.2 0.2 {}
C {nfet.sym} 1200 1200 0 0 {name=Nby2 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1220 1170 0 0 {name=l141 lab=bypass}
C {lab_pin.sym} 1180 1200 0 0 {name=l142 lab=sub}
C {lab_pin.sym} 1220 1230 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 1220 1200 0 0 {name=l144 lab=vss}
T {minimum} 1230 1130 0 0 0.2 0.2 {}
C {pfet.sym} 1500 1200 0 0 {name=Npdmy1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1520 1170 0 0 {name=l145 lab=vdd}
C {lab_pin.sym} 1480 1200 0 0 {name=l146 lab=up}
C {lab_pin.sym} 1520 1230 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} 1520 1200 0 0 {name=l148 lab=vdd}
T {matches the load of up_b} 1530 1130 0 0 0.2 0.2 {}
C {nfet.sym} 1800 1200 0 0 {name=Nndmy1 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1820 1170 0 0 {name=l149 lab=vss}
C {lab_pin.sym} 1780 1200 0 0 {name=l150 lab=up}
C {lab_pin.sym} 1820 1230 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 1820 1200 0 0 {name=l152 lab=vss}
T {matches the load of up_b} 1830 1130 0 0 0.2 0.2 {}
C {pfet.sym} 2100 1200 0 0 {name=Npdmy2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2120 1170 0 0 {name=l153 lab=vdd}
C {lab_pin.sym} 2080 1200 0 0 {name=l154 lab=dn_b}
C {lab_pin.sym} 2120 1230 0 0 {name=l155 lab=vdd}
C {lab_pin.sym} 2120 1200 0 0 {name=l156 lab=vdd}
T {matches the load of dn} 2130 1130 0 0 0.2 0.2 {}
C {nfet.sym} 0 1500 0 0 {name=Nndmy2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 1470 0 0 {name=l157 lab=vss}
C {lab_pin.sym} -20 1500 0 0 {name=l158 lab=dn_b}
C {lab_pin.sym} 20 1530 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 20 1500 0 0 {name=l160 lab=vss}
T {matches the load of dn} 30 1430 0 0 0.2 0.2 {}
C {wcap.sym} 0 1900 0 0 {name=Cw1 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 0 1870 0 0 {name=l161 lab=add}
C {lab_pin.sym} 0 1930 0 0 {name=l162 lab=vss}
C {wcap.sym} 150 1900 0 0 {name=Cw2 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 150 1870 0 0 {name=l163 lab=add_b}
C {lab_pin.sym} 150 1930 0 0 {name=l164 lab=vss}
C {wcap.sym} 300 1900 0 0 {name=Cw3 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 300 1870 0 0 {name=l165 lab=by}
C {lab_pin.sym} 300 1930 0 0 {name=l166 lab=vss}
C {wcap.sym} 450 1900 0 0 {name=Cw4 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 450 1870 0 0 {name=l167 lab=clr_b}
C {lab_pin.sym} 450 1930 0 0 {name=l168 lab=vss}
C {wcap.sym} 600 1900 0 0 {name=Cw5 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 600 1870 0 0 {name=l169 lab=mid_n}
C {lab_pin.sym} 600 1930 0 0 {name=l170 lab=vss}
C {wcap.sym} 750 1900 0 0 {name=Cw6 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 750 1870 0 0 {name=l171 lab=mid_p}
C {lab_pin.sym} 750 1930 0 0 {name=l172 lab=vss}
C {wcap.sym} 900 1900 0 0 {name=Cw7 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 900 1870 0 0 {name=l173 lab=na}
C {lab_pin.sym} 900 1930 0 0 {name=l174 lab=vss}
C {wcap.sym} 1050 1900 0 0 {name=Cw8 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 1050 1870 0 0 {name=l175 lab=nb}
C {lab_pin.sym} 1050 1930 0 0 {name=l176 lab=vss}
C {wcap.sym} 1200 1900 0 0 {name=Cw9 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 1200 1870 0 0 {name=l177 lab=ns}
C {lab_pin.sym} 1200 1930 0 0 {name=l178 lab=vss}
C {wcap.sym} 1350 1900 0 0 {name=Cw10 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 1350 1870 0 0 {name=l179 lab=pa}
C {lab_pin.sym} 1350 1930 0 0 {name=l180 lab=vss}
C {wcap.sym} 1500 1900 0 0 {name=Cw11 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 1500 1870 0 0 {name=l181 lab=pb}
C {lab_pin.sym} 1500 1930 0 0 {name=l182 lab=vss}
C {wcap.sym} 1650 1900 0 0 {name=Cw12 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 1650 1870 0 0 {name=l183 lab=ps}
C {lab_pin.sym} 1650 1930 0 0 {name=l184 lab=vss}
C {wcap.sym} 1800 1900 0 0 {name=Cw13 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 1800 1870 0 0 {name=l185 lab=src_n}
C {lab_pin.sym} 1800 1930 0 0 {name=l186 lab=vss}
C {wcap.sym} 1950 1900 0 0 {name=Cw14 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 1950 1870 0 0 {name=l187 lab=src_p}
C {lab_pin.sym} 1950 1930 0 0 {name=l188 lab=vss}
C {wcap.sym} 2100 1900 0 0 {name=Cw15 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 2100 1870 0 0 {name=l189 lab=vint}
C {lab_pin.sym} 2100 1930 0 0 {name=l190 lab=vss}
C {wcap.sym} 2250 1900 0 0 {name=Cw16 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 2250 1870 0 0 {name=l191 lab=vmid}
C {lab_pin.sym} 2250 1930 0 0 {name=l192 lab=vss}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=up}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=up_b}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=dn}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=dn_b}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=clr}
C {opin.sym} -400 -200 0 0 {name=p6 lab=sub}
C {opin.sym} -400 -160 0 0 {name=p7 lab=bypass}
C {iopin.sym} -400 -120 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 -80 0 0 {name=p9 lab=vss}
