v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: replica of the down source and switch, fed from the ring bias through a threshold-shifted copy} 0 -160 0 0 0.3 0.3 {}
C {nfet.sym} 0 0 0 0 {name=Nbin model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=bpd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vbn}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {2 fins copy the ring's 2-fin vbn diode 1:1} -60 50 0 0 0.2 0.2 {}
C {pfet.sym} 300 0 2 1 {name=Nbpd model=pmos_slvt l=20n nfin=9}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=bpd}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=bpd}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vdd}
T {9 fins, low vt puts bpd near vbn} 240 50 0 0 0.2 0.2 {}
C {pfet.sym} 600 0 2 1 {name=Nbpo model=pmos_rvt l=20n nfin=60}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=bpd}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=vbd}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vdd}
T {60 regular vt fins on the 9-fin super-low vt diode run near threshold, so icp rises with temperature and cancels the mobility in the v-to-i gm} 540 50 0 0 0.2 0.2 {}
C {nfet.sym} 900 0 0 0 {name=Nbdcs model=nmos_rvt l=20n nfin=5}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=vbd}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=vbd}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=bds}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=vss}
T {5 fins, quarter of ndncs, so icp is four times this branch} 840 50 0 0 0.2 0.2 {}
C {nfet.sym} 900 200 0 0 {name=Nbdsw model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 920 170 0 0 {name=l17 lab=bds}
C {lab_pin.sym} 880 200 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 920 230 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 920 200 0 0 {name=l20 lab=vss}
T {2 fins, quarter of ndnsw, held on} 840 250 0 0 0.2 0.2 {}
C {nfet.sym} 1500 0 0 0 {name=Nenn model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1520 -30 0 0 {name=l29 lab=vbng}
C {lab_pin.sym} 1480 0 0 0 {name=l30 lab=en}
C {lab_pin.sym} 1520 30 0 0 {name=l31 lab=vbd}
C {lab_pin.sym} 1520 0 0 0 {name=l32 lab=vss}
T {1 fin, carries no dc current} 1440 50 0 0 0.2 0.2 {}
C {pfet.sym} 1800 0 2 1 {name=Nenp model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1820 -30 0 0 {name=l33 lab=vbd}
C {lab_pin.sym} 1780 0 0 0 {name=l34 lab=en_b}
C {lab_pin.sym} 1820 30 0 0 {name=l35 lab=vbng}
C {lab_pin.sym} 1820 0 0 0 {name=l36 lab=vdd}
T {1 fin, carries no dc current} 1740 50 0 0 0.2 0.2 {}
C {nfet.sym} 2100 0 0 0 {name=Nenoff model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2120 -30 0 0 {name=l37 lab=vbng}
C {lab_pin.sym} 2080 0 0 0 {name=l38 lab=en_b}
C {lab_pin.sym} 2120 30 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 2120 0 0 0 {name=l40 lab=vss}
T {1 fin grounds the bias when disabled} 2040 50 0 0 0.2 0.2 {}
C {pfet.sym} 2400 0 2 1 {name=Neninvp model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2420 -30 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 2380 0 0 0 {name=l42 lab=en}
C {lab_pin.sym} 2420 30 0 0 {name=l43 lab=en_b}
C {lab_pin.sym} 2420 0 0 0 {name=l44 lab=vdd}
T {1 fin, static} 2340 50 0 0 0.2 0.2 {}
C {nfet.sym} 2400 200 0 0 {name=Neninvn model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2420 170 0 0 {name=l45 lab=en_b}
C {lab_pin.sym} 2380 200 0 0 {name=l46 lab=en}
C {lab_pin.sym} 2420 230 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 2420 200 0 0 {name=l48 lab=vss}
T {1 fin, static} 2340 250 0 0 0.2 0.2 {}
T {up source bias: replica branch held at vctrl} 0 440 0 0 0.3 0.3 {}
C {pfet.sym} 0 600 2 1 {name=Nrepupsw model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 20 570 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 20 630 0 0 {name=l51 lab=repsrcp}
C {lab_pin.sym} 20 600 0 0 {name=l52 lab=vdd}
T {quarter of the up switch, always on} -60 650 0 0 0.2 0.2 {}
C {pfet.sym} 0 800 2 1 {name=Nrepupcs model=pmos_slvt l=20n nfin=8}
C {lab_pin.sym} 20 770 0 0 {name=l53 lab=repsrcp}
C {lab_pin.sym} -20 800 0 0 {name=l54 lab=vbp}
C {lab_pin.sym} 20 830 0 0 {name=l55 lab=rep}
C {lab_pin.sym} 20 800 0 0 {name=l56 lab=vdd}
T {quarter of the up source} -60 850 0 0 0.2 0.2 {}
C {nfet.sym} 0 1000 0 0 {name=Nrepdncs model=nmos_rvt l=20n nfin=5}
C {lab_pin.sym} 20 970 0 0 {name=l57 lab=rep}
C {lab_pin.sym} -20 1000 0 0 {name=l58 lab=vbng}
C {lab_pin.sym} 20 1030 0 0 {name=l59 lab=repsrcn}
C {lab_pin.sym} 20 1000 0 0 {name=l60 lab=vss}
T {quarter of the down source} -60 1050 0 0 0.2 0.2 {}
C {nfet.sym} 0 1200 0 0 {name=Nrepdnsw model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 1170 0 0 {name=l61 lab=repsrcn}
C {lab_pin.sym} -20 1200 0 0 {name=l62 lab=vdd}
C {lab_pin.sym} 20 1230 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 20 1200 0 0 {name=l64 lab=vss}
T {quarter of the down switch, always on} -60 1250 0 0 0.2 0.2 {}
C {pfet.sym} 400 800 2 1 {name=Namplm model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 420 770 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 380 800 0 0 {name=l66 lab=ampm}
C {lab_pin.sym} 420 830 0 0 {name=l67 lab=ampm}
C {lab_pin.sym} 420 800 0 0 {name=l68 lab=vdd}
T {2 fins, mirror load} 340 850 0 0 0.2 0.2 {}
C {pfet.sym} 700 800 2 1 {name=Namplo model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 720 770 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 680 800 0 0 {name=l70 lab=ampm}
C {lab_pin.sym} 720 830 0 0 {name=l71 lab=vbp}
C {lab_pin.sym} 720 800 0 0 {name=l72 lab=vdd}
T {2 fins, mirror load} 640 850 0 0 0.2 0.2 {}
C {nfet.sym} 400 1000 0 0 {name=Nampinr model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 420 970 0 0 {name=l73 lab=ampm}
C {lab_pin.sym} 380 1000 0 0 {name=l74 lab=rep}
C {lab_pin.sym} 420 1030 0 0 {name=l75 lab=amptail}
C {lab_pin.sym} 420 1000 0 0 {name=l76 lab=vss}
T {2 fins regular vt keep the tail low so vbp reaches down} 340 1050 0 0 0.2 0.2 {}
C {nfet.sym} 700 1000 0 0 {name=Nampinc model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 720 970 0 0 {name=l77 lab=vbp}
C {lab_pin.sym} 680 1000 0 0 {name=l78 lab=vctrl}
C {lab_pin.sym} 720 1030 0 0 {name=l79 lab=amptail}
C {lab_pin.sym} 720 1000 0 0 {name=l80 lab=vss}
T {2 fins regular vt keep the tail low so vbp reaches down} 640 1050 0 0 0.2 0.2 {}
C {nfet.sym} 550 1200 0 0 {name=Namptail model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 570 1170 0 0 {name=l81 lab=amptail}
C {lab_pin.sym} 530 1200 0 0 {name=l82 lab=vbn}
C {lab_pin.sym} 570 1230 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 570 1200 0 0 {name=l84 lab=vss}
T {1 fin takes half the ring bias} 490 1250 0 0 0.2 0.2 {}
T {pump: source switched, up and down} 1000 440 0 0 0.3 0.3 {}
C {pfet.sym} 1100 600 2 1 {name=Nupsw model=pmos_rvt l=20n nfin=16}
C {lab_pin.sym} 1120 570 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 1080 600 0 0 {name=l86 lab=up_b}
C {lab_pin.sym} 1120 630 0 0 {name=l87 lab=upsrc}
C {lab_pin.sym} 1120 600 0 0 {name=l88 lab=vdd}
T {16 fins, regular vt keeps off leakage low at 125 c} 1040 650 0 0 0.2 0.2 {}
C {pfet.sym} 1400 600 2 1 {name=Nupdum model=pmos_rvt l=20n nfin=8}
C {lab_pin.sym} 1420 570 0 0 {name=l89 lab=updum}
C {lab_pin.sym} 1380 600 0 0 {name=l90 lab=up}
C {lab_pin.sym} 1420 630 0 0 {name=l91 lab=upsrc}
C {lab_pin.sym} 1420 600 0 0 {name=l92 lab=vdd}
T {half-size dummy cancels the switch charge} 1340 650 0 0 0.2 0.2 {}
C {res.sym} 1600 600 0 0 {name=Rupdum value="\{200*rscale\}" m=1}
C {lab_pin.sym} 1600 570 0 0 {name=l93 lab=updum}
C {lab_pin.sym} 1600 630 0 0 {name=l94 lab=upsrc}
T {private source node keeps the dummy regular at the operating point} 1540 650 0 0 0.2 0.2 {}
C {pfet.sym} 1100 800 2 1 {name=Nupcs model=pmos_slvt l=20n nfin=32}
C {lab_pin.sym} 1120 770 0 0 {name=l95 lab=upsrc}
C {lab_pin.sym} 1080 800 0 0 {name=l96 lab=vbp}
C {lab_pin.sym} 1120 830 0 0 {name=l97 lab=vctrl}
C {lab_pin.sym} 1120 800 0 0 {name=l98 lab=vdd}
T {32 fins low vt leave headroom at 0.5 v on vctrl} 1040 850 0 0 0.2 0.2 {}
C {nfet.sym} 1100 1000 0 0 {name=Ndncs model=nmos_rvt l=20n nfin=20}
C {lab_pin.sym} 1120 970 0 0 {name=l99 lab=vctrl}
C {lab_pin.sym} 1080 1000 0 0 {name=l100 lab=vbng}
C {lab_pin.sym} 1120 1030 0 0 {name=l101 lab=dnsrc}
C {lab_pin.sym} 1120 1000 0 0 {name=l102 lab=vss}
T {20 fins, four times the replica} 1040 1050 0 0 0.2 0.2 {}
C {nfet.sym} 1100 1200 0 0 {name=Ndnsw model=nmos_rvt l=20n nfin=8}
C {lab_pin.sym} 1120 1170 0 0 {name=l103 lab=dnsrc}
C {lab_pin.sym} 1080 1200 0 0 {name=l104 lab=dn}
C {lab_pin.sym} 1120 1230 0 0 {name=l105 lab=vss}
C {lab_pin.sym} 1120 1200 0 0 {name=l106 lab=vss}
T {8 fins, regular vt keeps off leakage low at 125 c} 1040 1250 0 0 0.2 0.2 {}
C {nfet.sym} 1400 1200 0 0 {name=Ndndum model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 1420 1170 0 0 {name=l107 lab=dnsrc}
C {lab_pin.sym} 1380 1200 0 0 {name=l108 lab=dn_b}
C {lab_pin.sym} 1420 1230 0 0 {name=l109 lab=dndum}
C {lab_pin.sym} 1420 1200 0 0 {name=l110 lab=vss}
T {half-size dummy cancels the switch charge} 1340 1250 0 0 0.2 0.2 {}
C {res.sym} 1600 1200 0 0 {name=Rdndum value="\{200*rscale\}" m=1}
C {lab_pin.sym} 1600 1170 0 0 {name=l111 lab=dnsrc}
C {lab_pin.sym} 1600 1230 0 0 {name=l112 lab=dndum}
T {private source node keeps the dummy regular at the operating point} 1540 1250 0 0 0.2 0.2 {}
T {preset to vmid} 2000 440 0 0 0.3 0.3 {}
C {res.sym} 2100 600 0 0 {name=Rmidhi value="\{150k*rscale\}" m=1}
C {lab_pin.sym} 2100 570 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 2100 630 0 0 {name=l114 lab=vmid}
T {150k over 200k puts vmid at 0.4 v} 2040 650 0 0 0.2 0.2 {}
C {res.sym} 2100 1000 0 0 {name=Rmidlo value="\{200k*rscale\}" m=1}
C {lab_pin.sym} 2100 970 0 0 {name=l115 lab=vmid}
C {lab_pin.sym} 2100 1030 0 0 {name=l116 lab=vss}
C {pfet.sym} 2400 800 2 1 {name=Npresetp model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 2420 770 0 0 {name=l117 lab=vmid}
C {lab_pin.sym} 2380 800 0 0 {name=l118 lab=preset_b}
C {lab_pin.sym} 2420 830 0 0 {name=l119 lab=vctrl}
C {lab_pin.sym} 2420 800 0 0 {name=l120 lab=vdd}
T {2 fins settle vctrl within the preset time} 2340 850 0 0 0.2 0.2 {}
C {nfet.sym} 2400 1000 0 0 {name=Npresetn model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 2420 970 0 0 {name=l121 lab=vctrl}
C {lab_pin.sym} 2380 1000 0 0 {name=l122 lab=preset}
C {lab_pin.sym} 2420 1030 0 0 {name=l123 lab=vmid}
C {lab_pin.sym} 2420 1000 0 0 {name=l124 lab=vss}
T {2 fins settle vctrl within the preset time} 2340 1050 0 0 0.2 0.2 {}
C {pfet.sym} 2700 800 2 1 {name=Npreinvp model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2720 770 0 0 {name=l125 lab=vdd}
C {lab_pin.sym} 2680 800 0 0 {name=l126 lab=preset}
C {lab_pin.sym} 2720 830 0 0 {name=l127 lab=preset_b}
C {lab_pin.sym} 2720 800 0 0 {name=l128 lab=vdd}
T {1 fin, static} 2640 850 0 0 0.2 0.2 {}
C {nfet.sym} 2700 1000 0 0 {name=Npreinvn model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2720 970 0 0 {name=l129 lab=preset_b}
C {lab_pin.sym} 2680 1000 0 0 {name=l130 lab=preset}
C {lab_pin.sym} 2720 1030 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 2720 1000 0 0 {name=l132 lab=vss}
T {1 fin, static} 2640 1050 0 0 0.2 0.2 {}
T {bias holding and source balance} 0 1440 0 0 0.3 0.3 {}
C {wcap.sym} 0 1600 0 0 {name=Cbp value="\{50f*cscale\}"}
C {lab_pin.sym} 0 1570 0 0 {name=l133 lab=vbp}
C {lab_pin.sym} 0 1630 0 0 {name=l134 lab=vss}
T {dominant pole of the replica loop, also holds vbp against switch kicks} -60 1650 0 0 0.2 0.2 {}
C {wcap.sym} 600 1600 0 0 {name=Cbn value="\{20f*cscale\}"}
C {lab_pin.sym} 600 1570 0 0 {name=l135 lab=vbng}
C {lab_pin.sym} 600 1630 0 0 {name=l136 lab=vss}
T {keeps pump switching off the bias} 540 1650 0 0 0.2 0.2 {}
C {wcap.sym} 1200 1600 0 0 {name=Cdnsrc value="\{0.8f*cscale\}"}
C {lab_pin.sym} 1200 1570 0 0 {name=l137 lab=dnsrc}
C {lab_pin.sym} 1200 1630 0 0 {name=l138 lab=vss}
T {balances the charge that each source node passes to vctrl after its switch opens} 1140 1650 0 0 0.2 0.2 {}
C {wcap.sym} 0 2000 0 0 {name=Cw_ampm value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 0 1970 0 0 {name=l139 lab=ampm}
C {lab_pin.sym} 0 2030 0 0 {name=l140 lab=vss}
C {wcap.sym} 200 2000 0 0 {name=Cw_amptail value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 200 1970 0 0 {name=l141 lab=amptail}
C {lab_pin.sym} 200 2030 0 0 {name=l142 lab=vss}
C {wcap.sym} 400 2000 0 0 {name=Cw_bds value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 400 1970 0 0 {name=l143 lab=bds}
C {lab_pin.sym} 400 2030 0 0 {name=l144 lab=vss}
C {wcap.sym} 600 2000 0 0 {name=Cw_bpd value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 600 1970 0 0 {name=l145 lab=bpd}
C {lab_pin.sym} 600 2030 0 0 {name=l146 lab=vss}
C {wcap.sym} 800 2000 0 0 {name=Cw_dndum value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 800 1970 0 0 {name=l147 lab=dndum}
C {lab_pin.sym} 800 2030 0 0 {name=l148 lab=vss}
C {wcap.sym} 1000 2000 0 0 {name=Cw_dnsrc value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 1000 1970 0 0 {name=l149 lab=dnsrc}
C {lab_pin.sym} 1000 2030 0 0 {name=l150 lab=vss}
C {wcap.sym} 1200 2000 0 0 {name=Cw_en_b value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 1200 1970 0 0 {name=l151 lab=en_b}
C {lab_pin.sym} 1200 2030 0 0 {name=l152 lab=vss}
C {wcap.sym} 1400 2000 0 0 {name=Cw_preset_b value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 1400 1970 0 0 {name=l153 lab=preset_b}
C {lab_pin.sym} 1400 2030 0 0 {name=l154 lab=vss}
C {wcap.sym} 1600 2000 0 0 {name=Cw_rep value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 1600 1970 0 0 {name=l155 lab=rep}
C {lab_pin.sym} 1600 2030 0 0 {name=l156 lab=vss}
C {wcap.sym} 1800 2000 0 0 {name=Cw_repsrcn value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 1800 1970 0 0 {name=l157 lab=repsrcn}
C {lab_pin.sym} 1800 2030 0 0 {name=l158 lab=vss}
C {wcap.sym} 2000 2000 0 0 {name=Cw_repsrcp value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 2000 1970 0 0 {name=l159 lab=repsrcp}
C {lab_pin.sym} 2000 2030 0 0 {name=l160 lab=vss}
C {wcap.sym} 2200 2000 0 0 {name=Cw_updum value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 2200 1970 0 0 {name=l161 lab=updum}
C {lab_pin.sym} 2200 2030 0 0 {name=l162 lab=vss}
C {wcap.sym} 2400 2000 0 0 {name=Cw_upsrc value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 2400 1970 0 0 {name=l163 lab=upsrc}
C {lab_pin.sym} 2400 2030 0 0 {name=l164 lab=vss}
C {wcap.sym} 2600 2000 0 0 {name=Cw_vbd value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 2600 1970 0 0 {name=l165 lab=vbd}
C {lab_pin.sym} 2600 2030 0 0 {name=l166 lab=vss}
C {wcap.sym} 3000 2000 0 0 {name=Cw_vbng value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 3000 1970 0 0 {name=l169 lab=vbng}
C {lab_pin.sym} 3000 2030 0 0 {name=l170 lab=vss}
C {wcap.sym} 3200 2000 0 0 {name=Cw_vbp value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 3200 1970 0 0 {name=l171 lab=vbp}
C {lab_pin.sym} 3200 2030 0 0 {name=l172 lab=vss}
C {ipin.sym} -600 0 0 0 {name=p1 lab=up}
C {ipin.sym} -600 60 0 0 {name=p2 lab=up_b}
C {ipin.sym} -600 120 0 0 {name=p3 lab=dn}
C {ipin.sym} -600 180 0 0 {name=p4 lab=dn_b}
C {ipin.sym} -600 240 0 0 {name=p5 lab=vbn}
C {ipin.sym} -600 300 0 0 {name=p6 lab=en}
C {ipin.sym} -600 360 0 0 {name=p7 lab=preset}
C {opin.sym} -600 420 0 0 {name=p8 lab=vmid}
C {iopin.sym} -600 480 0 0 {name=p9 lab=vctrl}
C {iopin.sym} -600 540 0 0 {name=p10 lab=vdd}
C {iopin.sym} -600 600 0 0 {name=p11 lab=vss}
