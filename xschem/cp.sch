v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {pfet.sym} 0 0 0 0 {name=Nupsw model=pmos_rvt l=20n nfin=16}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=upsrc}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=up_b}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {16 fins, regular vt keeps off leakage low at 125 c} -60 50 0 0 0.2 0.2 {}
C {pfet.sym} 400 0 0 0 {name=Nupcs model=pmos_slvt l=20n nfin=32}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=vctrl}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=vbp}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=upsrc}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vdd}
T {32 fins low vt leave headroom at 0.5 v on vctrl} 340 50 0 0 0.2 0.2 {}
C {nfet.sym} 800 0 0 0 {name=Ndncs model=nmos_rvt l=20n nfin=20}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=vctrl}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=vbng}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=dnsrc}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vss}
T {20 fins give about 100 ua with the switch drop} 740 50 0 0 0.2 0.2 {}
C {nfet.sym} 1200 0 0 0 {name=Ndnsw model=nmos_rvt l=20n nfin=8}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=dnsrc}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=dn}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vss}
T {8 fins, regular vt keeps off leakage low at 125 c} 1140 50 0 0 0.2 0.2 {}
C {pfet.sym} 1600 0 0 0 {name=Nrepupsw model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=repsrcp}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 1620 30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=vdd}
T {quarter of the up switch, always on} 1540 50 0 0 0.2 0.2 {}
C {pfet.sym} 2000 0 0 0 {name=Nrepupcs model=pmos_slvt l=20n nfin=8}
C {lab_pin.sym} 2020 -30 0 0 {name=l21 lab=rep}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=vbp}
C {lab_pin.sym} 2020 30 0 0 {name=l23 lab=repsrcp}
C {lab_pin.sym} 2020 0 0 0 {name=l24 lab=vdd}
T {quarter of the up source} 1940 50 0 0 0.2 0.2 {}
C {nfet.sym} 2400 0 0 0 {name=Nrepdncs model=nmos_rvt l=20n nfin=5}
C {lab_pin.sym} 2420 -30 0 0 {name=l25 lab=rep}
C {lab_pin.sym} 2380 0 0 0 {name=l26 lab=vbng}
C {lab_pin.sym} 2420 30 0 0 {name=l27 lab=repsrcn}
C {lab_pin.sym} 2420 0 0 0 {name=l28 lab=vss}
T {quarter of the dn source} 2340 50 0 0 0.2 0.2 {}
C {nfet.sym} 2800 0 0 0 {name=Nrepdnsw model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 2820 -30 0 0 {name=l29 lab=repsrcn}
C {lab_pin.sym} 2780 0 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} 2820 30 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 2820 0 0 0 {name=l32 lab=vss}
T {quarter of the dn switch, always on} 2740 50 0 0 0.2 0.2 {}
C {nfet.sym} 0 300 0 0 {name=Nampinr model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 270 0 0 {name=l33 lab=ampm}
C {lab_pin.sym} -20 300 0 0 {name=l34 lab=rep}
C {lab_pin.sym} 20 330 0 0 {name=l35 lab=amptail}
C {lab_pin.sym} 20 300 0 0 {name=l36 lab=vss}
T {2 fins regular vt keep the tail low so vbp reaches down} -60 350 0 0 0.2 0.2 {}
C {nfet.sym} 400 300 0 0 {name=Nampinc model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 420 270 0 0 {name=l37 lab=vbp}
C {lab_pin.sym} 380 300 0 0 {name=l38 lab=vctrl}
C {lab_pin.sym} 420 330 0 0 {name=l39 lab=amptail}
C {lab_pin.sym} 420 300 0 0 {name=l40 lab=vss}
T {2 fins regular vt keep the tail low so vbp reaches down} 340 350 0 0 0.2 0.2 {}
C {pfet.sym} 800 300 0 0 {name=Namplm model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 820 270 0 0 {name=l41 lab=ampm}
C {lab_pin.sym} 780 300 0 0 {name=l42 lab=ampm}
C {lab_pin.sym} 820 330 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 820 300 0 0 {name=l44 lab=vdd}
T {2 fins, mirror load} 740 350 0 0 0.2 0.2 {}
C {pfet.sym} 1200 300 0 0 {name=Namplo model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1220 270 0 0 {name=l45 lab=vbp}
C {lab_pin.sym} 1180 300 0 0 {name=l46 lab=ampm}
C {lab_pin.sym} 1220 330 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 1220 300 0 0 {name=l48 lab=vdd}
T {2 fins, mirror load} 1140 350 0 0 0.2 0.2 {}
C {nfet.sym} 1600 300 0 0 {name=Namptail model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1620 270 0 0 {name=l49 lab=amptail}
C {lab_pin.sym} 1580 300 0 0 {name=l50 lab=vbn}
C {lab_pin.sym} 1620 330 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 1620 300 0 0 {name=l52 lab=vss}
T {1 fin takes half the ring bias current} 1540 350 0 0 0.2 0.2 {}
C {nfet.sym} 2000 300 0 0 {name=Nenn model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2020 270 0 0 {name=l53 lab=vbng}
C {lab_pin.sym} 1980 300 0 0 {name=l54 lab=en}
C {lab_pin.sym} 2020 330 0 0 {name=l55 lab=vbn}
C {lab_pin.sym} 2020 300 0 0 {name=l56 lab=vss}
T {1 fin, carries no dc current} 1940 350 0 0 0.2 0.2 {}
C {pfet.sym} 2400 300 0 0 {name=Nenp model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2420 270 0 0 {name=l57 lab=vbng}
C {lab_pin.sym} 2380 300 0 0 {name=l58 lab=en_b}
C {lab_pin.sym} 2420 330 0 0 {name=l59 lab=vbn}
C {lab_pin.sym} 2420 300 0 0 {name=l60 lab=vdd}
T {1 fin, carries no dc current} 2340 350 0 0 0.2 0.2 {}
C {nfet.sym} 2800 300 0 0 {name=Nenoff model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2820 270 0 0 {name=l61 lab=vbng}
C {lab_pin.sym} 2780 300 0 0 {name=l62 lab=en_b}
C {lab_pin.sym} 2820 330 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 2820 300 0 0 {name=l64 lab=vss}
T {1 fin grounds the bias when disabled} 2740 350 0 0 0.2 0.2 {}
C {nfet.sym} 0 600 0 0 {name=Neninvn model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 570 0 0 {name=l65 lab=en_b}
C {lab_pin.sym} -20 600 0 0 {name=l66 lab=en}
C {lab_pin.sym} 20 630 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l68 lab=vss}
T {1 fin, static} -60 650 0 0 0.2 0.2 {}
C {pfet.sym} 400 600 0 0 {name=Neninvp model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 420 570 0 0 {name=l69 lab=en_b}
C {lab_pin.sym} 380 600 0 0 {name=l70 lab=en}
C {lab_pin.sym} 420 630 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 420 600 0 0 {name=l72 lab=vdd}
T {1 fin, static} 340 650 0 0 0.2 0.2 {}
C {nfet.sym} 800 600 0 0 {name=Npresetn model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 820 570 0 0 {name=l73 lab=vctrl}
C {lab_pin.sym} 780 600 0 0 {name=l74 lab=preset}
C {lab_pin.sym} 820 630 0 0 {name=l75 lab=vmid}
C {lab_pin.sym} 820 600 0 0 {name=l76 lab=vss}
T {2 fins settle vctrl within the preset time} 740 650 0 0 0.2 0.2 {}
C {pfet.sym} 1200 600 0 0 {name=Npresetp model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1220 570 0 0 {name=l77 lab=vctrl}
C {lab_pin.sym} 1180 600 0 0 {name=l78 lab=preset_b}
C {lab_pin.sym} 1220 630 0 0 {name=l79 lab=vmid}
C {lab_pin.sym} 1220 600 0 0 {name=l80 lab=vdd}
T {2 fins settle vctrl within the preset time} 1140 650 0 0 0.2 0.2 {}
C {nfet.sym} 1600 600 0 0 {name=Npreinvn model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1620 570 0 0 {name=l81 lab=preset_b}
C {lab_pin.sym} 1580 600 0 0 {name=l82 lab=preset}
C {lab_pin.sym} 1620 630 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 1620 600 0 0 {name=l84 lab=vss}
T {1 fin, static} 1540 650 0 0 0.2 0.2 {}
C {pfet.sym} 2000 600 0 0 {name=Npreinvp model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2020 570 0 0 {name=l85 lab=preset_b}
C {lab_pin.sym} 1980 600 0 0 {name=l86 lab=preset}
C {lab_pin.sym} 2020 630 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 2020 600 0 0 {name=l88 lab=vdd}
T {1 fin, static} 1940 650 0 0 0.2 0.2 {}
C {pfet.sym} 2400 600 0 0 {name=Nupdum model=pmos_rvt l=20n nfin=8}
C {lab_pin.sym} 2420 570 0 0 {name=l89 lab=upsrc}
C {lab_pin.sym} 2380 600 0 0 {name=l90 lab=up}
C {lab_pin.sym} 2420 630 0 0 {name=l91 lab=upsrc}
C {lab_pin.sym} 2420 600 0 0 {name=l92 lab=vdd}
T {half-size dummy cancels the switch charge} 2340 650 0 0 0.2 0.2 {}
C {nfet.sym} 2800 600 0 0 {name=Ndndum model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 2820 570 0 0 {name=l93 lab=dnsrc}
C {lab_pin.sym} 2780 600 0 0 {name=l94 lab=dn_b}
C {lab_pin.sym} 2820 630 0 0 {name=l95 lab=dnsrc}
C {lab_pin.sym} 2820 600 0 0 {name=l96 lab=vss}
T {half-size dummy cancels the switch charge} 2740 650 0 0 0.2 0.2 {}
C {res.sym} 0 1100 0 0 {name=Rmidhi value="\{150k*rscale\}" m=1}
C {lab_pin.sym} 0 1070 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 0 1130 0 0 {name=l98 lab=vmid}
T {150k over 200k puts vmid at 0.4 v} -60 1150 0 0 0.2 0.2 {}
C {res.sym} 400 1100 0 0 {name=Rmidlo value="\{200k*rscale\}" m=1}
C {lab_pin.sym} 400 1070 0 0 {name=l99 lab=vmid}
C {lab_pin.sym} 400 1130 0 0 {name=l100 lab=vss}
C {wcap.sym} 800 1100 0 0 {name=Cbp value="\{50f*cscale\}"}
C {lab_pin.sym} 800 1070 0 0 {name=l101 lab=vbp}
C {lab_pin.sym} 800 1130 0 0 {name=l102 lab=vss}
T {dominant pole of the replica loop, also holds vbp against switch kicks} 740 1150 0 0 0.2 0.2 {}
C {wcap.sym} 1200 1100 0 0 {name=Cbn value="\{20f*cscale\}"}
C {lab_pin.sym} 1200 1070 0 0 {name=l103 lab=vbng}
C {lab_pin.sym} 1200 1130 0 0 {name=l104 lab=vss}
T {keeps pump switching off the ring bias} 1140 1150 0 0 0.2 0.2 {}
C {wcap.sym} 1600 1100 0 0 {name=Cdnsrc value="\{0.8f*cscale\}"}
C {lab_pin.sym} 1600 1070 0 0 {name=l105 lab=dnsrc}
C {lab_pin.sym} 1600 1130 0 0 {name=l106 lab=vss}
T {balances the charge that each source node passes to vctrl after its switch opens} 1540 1150 0 0 0.2 0.2 {}
C {wcap.sym} 0 1600 0 0 {name=Cw_ampm value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 0 1570 0 0 {name=l107 lab=ampm}
C {lab_pin.sym} 0 1630 0 0 {name=l108 lab=vss}
C {wcap.sym} 200 1600 0 0 {name=Cw_amptail value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 200 1570 0 0 {name=l109 lab=amptail}
C {lab_pin.sym} 200 1630 0 0 {name=l110 lab=vss}
C {wcap.sym} 400 1600 0 0 {name=Cw_dnsrc value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 400 1570 0 0 {name=l111 lab=dnsrc}
C {lab_pin.sym} 400 1630 0 0 {name=l112 lab=vss}
C {wcap.sym} 600 1600 0 0 {name=Cw_en_b value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 600 1570 0 0 {name=l113 lab=en_b}
C {lab_pin.sym} 600 1630 0 0 {name=l114 lab=vss}
C {wcap.sym} 800 1600 0 0 {name=Cw_preset_b value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 800 1570 0 0 {name=l115 lab=preset_b}
C {lab_pin.sym} 800 1630 0 0 {name=l116 lab=vss}
C {wcap.sym} 1000 1600 0 0 {name=Cw_rep value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 1000 1570 0 0 {name=l117 lab=rep}
C {lab_pin.sym} 1000 1630 0 0 {name=l118 lab=vss}
C {wcap.sym} 1200 1600 0 0 {name=Cw_repsrcn value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 1200 1570 0 0 {name=l119 lab=repsrcn}
C {lab_pin.sym} 1200 1630 0 0 {name=l120 lab=vss}
C {wcap.sym} 1400 1600 0 0 {name=Cw_repsrcp value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 1400 1570 0 0 {name=l121 lab=repsrcp}
C {lab_pin.sym} 1400 1630 0 0 {name=l122 lab=vss}
C {wcap.sym} 1600 1600 0 0 {name=Cw_upsrc value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 1600 1570 0 0 {name=l123 lab=upsrc}
C {lab_pin.sym} 1600 1630 0 0 {name=l124 lab=vss}
C {wcap.sym} 1800 1600 0 0 {name=Cw_vbng value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 1800 1570 0 0 {name=l125 lab=vbng}
C {lab_pin.sym} 1800 1630 0 0 {name=l126 lab=vss}
C {wcap.sym} 2000 1600 0 0 {name=Cw_vbp value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 2000 1570 0 0 {name=l127 lab=vbp}
C {lab_pin.sym} 2000 1630 0 0 {name=l128 lab=vss}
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
