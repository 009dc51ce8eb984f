v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p0 lab=ph3}
C {ipin.sym} -400 40 0 0 {name=p1 lab=ph5}
C {ipin.sym} -400 80 0 0 {name=p2 lab=n0}
C {ipin.sym} -400 120 0 0 {name=p3 lab=n1}
C {ipin.sym} -400 160 0 0 {name=p4 lab=n2}
C {ipin.sym} -400 200 0 0 {name=p5 lab=n3}
C {ipin.sym} -400 240 0 0 {name=p6 lab=n4}
C {ipin.sym} -400 280 0 0 {name=p7 lab=rst_b}
C {ipin.sym} -400 320 0 0 {name=p8 lab=refd}
C {opin.sym} -250 0 0 0 {name=p20 lab=sel}
C {opin.sym} -250 40 0 0 {name=p21 lab=sel_b}
C {opin.sym} -250 80 0 0 {name=p22 lab=fb}
C {opin.sym} -250 120 0 0 {name=p23 lab=rpfd}
C {opin.sym} -250 160 0 0 {name=p24 lab=clr}
C {iopin.sym} -250 300 0 0 {name=p40 lab=vdd}
C {iopin.sym} -250 340 0 0 {name=p41 lab=vss}
C {pfet.sym} 200 100 0 0 {name=Nckbp model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 220 70 0 0 {name=l1 lab=ck_b}
C {lab_pin.sym} 180 100 0 0 {name=l2 lab=ph3}
C {lab_pin.sym} 220 130 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 220 100 0 0 {name=l4 lab=vdd}
T {1 fin keeps the load on ph3 small} 180 145 0 0 0.15 0.15 {}
C {nfet.sym} 460 100 0 0 {name=Nckbn model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 480 70 0 0 {name=l5 lab=ck_b}
C {lab_pin.sym} 440 100 0 0 {name=l6 lab=ph3}
C {lab_pin.sym} 480 130 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 480 100 0 0 {name=l8 lab=vss}
T {1 fin keeps the load on ph3 small} 440 145 0 0 0.15 0.15 {}
C {pfet.sym} 720 100 0 0 {name=Nckp model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 740 70 0 0 {name=l9 lab=ck}
C {lab_pin.sym} 700 100 0 0 {name=l10 lab=ck_b}
C {lab_pin.sym} 740 130 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 740 100 0 0 {name=l12 lab=vdd}
T {2 fins drive the clocks of two flops} 700 145 0 0 0.15 0.15 {}
C {nfet.sym} 980 100 0 0 {name=Nckn model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1000 70 0 0 {name=l13 lab=ck}
C {lab_pin.sym} 960 100 0 0 {name=l14 lab=ck_b}
C {lab_pin.sym} 1000 130 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1000 100 0 0 {name=l16 lab=vss}
T {2 fins drive the clocks of two flops} 960 145 0 0 0.15 0.15 {}
C {pfet.sym} 1240 100 0 0 {name=Nrstp model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1260 70 0 0 {name=l17 lab=rst}
C {lab_pin.sym} 1220 100 0 0 {name=l18 lab=rst_b}
C {lab_pin.sym} 1260 130 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1260 100 0 0 {name=l20 lab=vdd}
T {1 fin, static} 1220 145 0 0 0.15 0.15 {}
C {nfet.sym} 1500 100 0 0 {name=Nrstn model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1520 70 0 0 {name=l21 lab=rst}
C {lab_pin.sym} 1480 100 0 0 {name=l22 lab=rst_b}
C {lab_pin.sym} 1520 130 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1520 100 0 0 {name=l24 lab=vss}
T {1 fin, static} 1480 145 0 0 0.15 0.15 {}
C {pfet.sym} 1760 100 0 0 {name=N0p1 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1780 70 0 0 {name=l25 lab=u0}
C {lab_pin.sym} 1740 100 0 0 {name=l26 lab=q0}
C {lab_pin.sym} 1780 130 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1780 100 0 0 {name=l28 lab=vdd}
T {1 fin, stage 1 has half a cycle} 1740 145 0 0 0.15 0.15 {}
C {pfet.sym} 2020 100 0 0 {name=N0p2 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2040 70 0 0 {name=l29 lab=a0}
C {lab_pin.sym} 2000 100 0 0 {name=l30 lab=ck}
C {lab_pin.sym} 2040 130 0 0 {name=l31 lab=u0}
C {lab_pin.sym} 2040 100 0 0 {name=l32 lab=vdd}
T {1 fin, stage 1 has half a cycle} 2000 145 0 0 0.15 0.15 {}
C {nfet.sym} 2280 100 0 0 {name=N0n1 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2300 70 0 0 {name=l33 lab=a0}
C {lab_pin.sym} 2260 100 0 0 {name=l34 lab=q0}
C {lab_pin.sym} 2300 130 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 2300 100 0 0 {name=l36 lab=vss}
T {1 fin, stage 1 has half a cycle} 2260 145 0 0 0.15 0.15 {}
C {pfet.sym} 2540 100 0 0 {name=N0p3 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2560 70 0 0 {name=l37 lab=b0}
C {lab_pin.sym} 2520 100 0 0 {name=l38 lab=ck}
C {lab_pin.sym} 2560 130 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 2560 100 0 0 {name=l40 lab=vdd}
T {1 fin precharge} 2520 145 0 0 0.15 0.15 {}
C {nfet.sym} 200 300 0 0 {name=N0n2 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 220 270 0 0 {name=l41 lab=b0}
C {lab_pin.sym} 180 300 0 0 {name=l42 lab=a0}
C {lab_pin.sym} 220 330 0 0 {name=l43 lab=m0}
C {lab_pin.sym} 220 300 0 0 {name=l44 lab=vss}
T {1 fin, one gate load} 180 345 0 0 0.15 0.15 {}
C {nfet.sym} 460 300 0 0 {name=N0n3 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 480 270 0 0 {name=l45 lab=m0}
C {lab_pin.sym} 440 300 0 0 {name=l46 lab=ck}
C {lab_pin.sym} 480 330 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 480 300 0 0 {name=l48 lab=vss}
T {1 fin, one gate load} 440 345 0 0 0.15 0.15 {}
C {pfet.sym} 720 300 0 0 {name=N0p4 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 740 270 0 0 {name=l49 lab=q0}
C {lab_pin.sym} 700 300 0 0 {name=l50 lab=b0}
C {lab_pin.sym} 740 330 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 740 300 0 0 {name=l52 lab=vdd}
T {1 fin drives the next clock and the compare} 700 345 0 0 0.15 0.15 {}
C {nfet.sym} 980 300 0 0 {name=N0n5 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1000 270 0 0 {name=l53 lab=q0}
C {lab_pin.sym} 960 300 0 0 {name=l54 lab=b0}
C {lab_pin.sym} 1000 330 0 0 {name=l55 lab=o0}
C {lab_pin.sym} 1000 300 0 0 {name=l56 lab=vss}
T {1 fin drives the next clock and the compare} 960 345 0 0 0.15 0.15 {}
C {nfet.sym} 1240 300 0 0 {name=N0n4 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1260 270 0 0 {name=l57 lab=o0}
C {lab_pin.sym} 1220 300 0 0 {name=l58 lab=ck}
C {lab_pin.sym} 1260 330 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1260 300 0 0 {name=l60 lab=vss}
T {1 fin drives the next clock and the compare} 1220 345 0 0 0.15 0.15 {}
C {pfet.sym} 1500 300 0 0 {name=N1p1 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1520 270 0 0 {name=l61 lab=u1}
C {lab_pin.sym} 1480 300 0 0 {name=l62 lab=q1}
C {lab_pin.sym} 1520 330 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 1520 300 0 0 {name=l64 lab=vdd}
T {1 fin, stage 1 has half a cycle} 1480 345 0 0 0.15 0.15 {}
C {pfet.sym} 1760 300 0 0 {name=N1p2 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1780 270 0 0 {name=l65 lab=a1}
C {lab_pin.sym} 1740 300 0 0 {name=l66 lab=q0}
C {lab_pin.sym} 1780 330 0 0 {name=l67 lab=u1}
C {lab_pin.sym} 1780 300 0 0 {name=l68 lab=vdd}
T {1 fin, stage 1 has half a cycle} 1740 345 0 0 0.15 0.15 {}
C {nfet.sym} 2020 300 0 0 {name=N1n1 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2040 270 0 0 {name=l69 lab=a1}
C {lab_pin.sym} 2000 300 0 0 {name=l70 lab=q1}
C {lab_pin.sym} 2040 330 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 2040 300 0 0 {name=l72 lab=vss}
T {1 fin, stage 1 has half a cycle} 2000 345 0 0 0.15 0.15 {}
C {pfet.sym} 2280 300 0 0 {name=N1p3 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2300 270 0 0 {name=l73 lab=b1}
C {lab_pin.sym} 2260 300 0 0 {name=l74 lab=q0}
C {lab_pin.sym} 2300 330 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 2300 300 0 0 {name=l76 lab=vdd}
T {1 fin precharge} 2260 345 0 0 0.15 0.15 {}
C {nfet.sym} 2540 300 0 0 {name=N1n2 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2560 270 0 0 {name=l77 lab=b1}
C {lab_pin.sym} 2520 300 0 0 {name=l78 lab=a1}
C {lab_pin.sym} 2560 330 0 0 {name=l79 lab=m1}
C {lab_pin.sym} 2560 300 0 0 {name=l80 lab=vss}
T {1 fin, one gate load} 2520 345 0 0 0.15 0.15 {}
C {nfet.sym} 200 500 0 0 {name=N1n3 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 220 470 0 0 {name=l81 lab=m1}
C {lab_pin.sym} 180 500 0 0 {name=l82 lab=q0}
C {lab_pin.sym} 220 530 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 220 500 0 0 {name=l84 lab=vss}
T {1 fin, one gate load} 180 545 0 0 0.15 0.15 {}
C {pfet.sym} 460 500 0 0 {name=N1p4 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 480 470 0 0 {name=l85 lab=q1}
C {lab_pin.sym} 440 500 0 0 {name=l86 lab=b1}
C {lab_pin.sym} 480 530 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 480 500 0 0 {name=l88 lab=vdd}
T {1 fin drives the next clock and the compare} 440 545 0 0 0.15 0.15 {}
C {nfet.sym} 720 500 0 0 {name=N1n5 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 740 470 0 0 {name=l89 lab=q1}
C {lab_pin.sym} 700 500 0 0 {name=l90 lab=b1}
C {lab_pin.sym} 740 530 0 0 {name=l91 lab=o1}
C {lab_pin.sym} 740 500 0 0 {name=l92 lab=vss}
T {1 fin drives the next clock and the compare} 700 545 0 0 0.15 0.15 {}
C {nfet.sym} 980 500 0 0 {name=N1n4 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1000 470 0 0 {name=l93 lab=o1}
C {lab_pin.sym} 960 500 0 0 {name=l94 lab=q0}
C {lab_pin.sym} 1000 530 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 1000 500 0 0 {name=l96 lab=vss}
T {1 fin drives the next clock and the compare} 960 545 0 0 0.15 0.15 {}
C {pfet.sym} 1240 500 0 0 {name=N2p1 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1260 470 0 0 {name=l97 lab=u2}
C {lab_pin.sym} 1220 500 0 0 {name=l98 lab=q2}
C {lab_pin.sym} 1260 530 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 1260 500 0 0 {name=l100 lab=vdd}
T {1 fin, stage 1 has half a cycle} 1220 545 0 0 0.15 0.15 {}
C {pfet.sym} 1500 500 0 0 {name=N2p2 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1520 470 0 0 {name=l101 lab=a2}
C {lab_pin.sym} 1480 500 0 0 {name=l102 lab=q1}
C {lab_pin.sym} 1520 530 0 0 {name=l103 lab=u2}
C {lab_pin.sym} 1520 500 0 0 {name=l104 lab=vdd}
T {1 fin, stage 1 has half a cycle} 1480 545 0 0 0.15 0.15 {}
C {nfet.sym} 1760 500 0 0 {name=N2n1 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1780 470 0 0 {name=l105 lab=a2}
C {lab_pin.sym} 1740 500 0 0 {name=l106 lab=q2}
C {lab_pin.sym} 1780 530 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 1780 500 0 0 {name=l108 lab=vss}
T {1 fin, stage 1 has half a cycle} 1740 545 0 0 0.15 0.15 {}
C {pfet.sym} 2020 500 0 0 {name=N2p3 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2040 470 0 0 {name=l109 lab=b2}
C {lab_pin.sym} 2000 500 0 0 {name=l110 lab=q1}
C {lab_pin.sym} 2040 530 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 2040 500 0 0 {name=l112 lab=vdd}
T {1 fin precharge} 2000 545 0 0 0.15 0.15 {}
C {nfet.sym} 2280 500 0 0 {name=N2n2 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2300 470 0 0 {name=l113 lab=b2}
C {lab_pin.sym} 2260 500 0 0 {name=l114 lab=a2}
C {lab_pin.sym} 2300 530 0 0 {name=l115 lab=m2}
C {lab_pin.sym} 2300 500 0 0 {name=l116 lab=vss}
T {1 fin, one gate load} 2260 545 0 0 0.15 0.15 {}
C {nfet.sym} 2540 500 0 0 {name=N2n3 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2560 470 0 0 {name=l117 lab=m2}
C {lab_pin.sym} 2520 500 0 0 {name=l118 lab=q1}
C {lab_pin.sym} 2560 530 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 2560 500 0 0 {name=l120 lab=vss}
T {1 fin, one gate load} 2520 545 0 0 0.15 0.15 {}
C {pfet.sym} 200 700 0 0 {name=N2p4 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 220 670 0 0 {name=l121 lab=q2}
C {lab_pin.sym} 180 700 0 0 {name=l122 lab=b2}
C {lab_pin.sym} 220 730 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 220 700 0 0 {name=l124 lab=vdd}
T {1 fin drives the next clock and the compare} 180 745 0 0 0.15 0.15 {}
C {nfet.sym} 460 700 0 0 {name=N2n5 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 480 670 0 0 {name=l125 lab=q2}
C {lab_pin.sym} 440 700 0 0 {name=l126 lab=b2}
C {lab_pin.sym} 480 730 0 0 {name=l127 lab=o2}
C {lab_pin.sym} 480 700 0 0 {name=l128 lab=vss}
T {1 fin drives the next clock and the compare} 440 745 0 0 0.15 0.15 {}
C {nfet.sym} 720 700 0 0 {name=N2n4 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 740 670 0 0 {name=l129 lab=o2}
C {lab_pin.sym} 700 700 0 0 {name=l130 lab=q1}
C {lab_pin.sym} 740 730 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 740 700 0 0 {name=l132 lab=vss}
T {1 fin drives the next clock and the compare} 700 745 0 0 0.15 0.15 {}
C {pfet.sym} 980 700 0 0 {name=N3p1 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1000 670 0 0 {name=l133 lab=u3}
C {lab_pin.sym} 960 700 0 0 {name=l134 lab=q3}
C {lab_pin.sym} 1000 730 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 1000 700 0 0 {name=l136 lab=vdd}
T {1 fin, stage 1 has half a cycle} 960 745 0 0 0.15 0.15 {}
C {pfet.sym} 1240 700 0 0 {name=N3p2 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1260 670 0 0 {name=l137 lab=a3}
C {lab_pin.sym} 1220 700 0 0 {name=l138 lab=q2}
C {lab_pin.sym} 1260 730 0 0 {name=l139 lab=u3}
C {lab_pin.sym} 1260 700 0 0 {name=l140 lab=vdd}
T {1 fin, stage 1 has half a cycle} 1220 745 0 0 0.15 0.15 {}
C {nfet.sym} 1500 700 0 0 {name=N3n1 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1520 670 0 0 {name=l141 lab=a3}
C {lab_pin.sym} 1480 700 0 0 {name=l142 lab=q3}
C {lab_pin.sym} 1520 730 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 1520 700 0 0 {name=l144 lab=vss}
T {1 fin, stage 1 has half a cycle} 1480 745 0 0 0.15 0.15 {}
C {pfet.sym} 1760 700 0 0 {name=N3p3 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1780 670 0 0 {name=l145 lab=b3}
C {lab_pin.sym} 1740 700 0 0 {name=l146 lab=q2}
C {lab_pin.sym} 1780 730 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} 1780 700 0 0 {name=l148 lab=vdd}
T {1 fin precharge} 1740 745 0 0 0.15 0.15 {}
C {nfet.sym} 2020 700 0 0 {name=N3n2 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2040 670 0 0 {name=l149 lab=b3}
C {lab_pin.sym} 2000 700 0 0 {name=l150 lab=a3}
C {lab_pin.sym} 2040 730 0 0 {name=l151 lab=m3}
C {lab_pin.sym} 2040 700 0 0 {name=l152 lab=vss}
T {1 fin, one gate load} 2000 745 0 0 0.15 0.15 {}
C {nfet.sym} 2280 700 0 0 {name=N3n3 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2300 670 0 0 {name=l153 lab=m3}
C {lab_pin.sym} 2260 700 0 0 {name=l154 lab=q2}
C {lab_pin.sym} 2300 730 0 0 {name=l155 lab=vss}
C {lab_pin.sym} 2300 700 0 0 {name=l156 lab=vss}
T {1 fin, one gate load} 2260 745 0 0 0.15 0.15 {}
C {pfet.sym} 2540 700 0 0 {name=N3p4 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2560 670 0 0 {name=l157 lab=q3}
C {lab_pin.sym} 2520 700 0 0 {name=l158 lab=b3}
C {lab_pin.sym} 2560 730 0 0 {name=l159 lab=vdd}
C {lab_pin.sym} 2560 700 0 0 {name=l160 lab=vdd}
T {1 fin drives the next clock and the compare} 2520 745 0 0 0.15 0.15 {}
C {nfet.sym} 200 900 0 0 {name=N3n5 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 220 870 0 0 {name=l161 lab=q3}
C {lab_pin.sym} 180 900 0 0 {name=l162 lab=b3}
C {lab_pin.sym} 220 930 0 0 {name=l163 lab=o3}
C {lab_pin.sym} 220 900 0 0 {name=l164 lab=vss}
T {1 fin drives the next clock and the compare} 180 945 0 0 0.15 0.15 {}
C {nfet.sym} 460 900 0 0 {name=N3n4 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 480 870 0 0 {name=l165 lab=o3}
C {lab_pin.sym} 440 900 0 0 {name=l166 lab=q2}
C {lab_pin.sym} 480 930 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 480 900 0 0 {name=l168 lab=vss}
T {1 fin drives the next clock and the compare} 440 945 0 0 0.15 0.15 {}
C {nfet.sym} 720 900 0 0 {name=Nld0 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 740 870 0 0 {name=l169 lab=q0}
C {lab_pin.sym} 700 900 0 0 {name=l170 lab=sel}
C {lab_pin.sym} 740 930 0 0 {name=l171 lab=vss}
C {lab_pin.sym} 740 900 0 0 {name=l172 lab=vss}
T {1 fin, ck is low while sel is high, so q0 only needs a pull-down} 700 945 0 0 0.15 0.15 {}
C {nfet.sym} 980 900 0 0 {name=Nrs0 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1000 870 0 0 {name=l173 lab=q0}
C {lab_pin.sym} 960 900 0 0 {name=l174 lab=rst}
C {lab_pin.sym} 1000 930 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 1000 900 0 0 {name=l176 lab=vss}
T {1 fin, static hold in reset} 960 945 0 0 0.15 0.15 {}
C {nfet.sym} 1240 900 0 0 {name=Nrs0a model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1260 870 0 0 {name=l177 lab=a0}
C {lab_pin.sym} 1220 900 0 0 {name=l178 lab=rst}
C {lab_pin.sym} 1260 930 0 0 {name=l179 lab=vss}
C {lab_pin.sym} 1260 900 0 0 {name=l180 lab=vss}
T {1 fin, holds b0 high so ph3 cannot toggle bit 0 in reset} 1220 945 0 0 0.15 0.15 {}
C {pfet.sym} 1500 900 0 0 {name=Nld1 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1520 870 0 0 {name=l181 lab=q1}
C {lab_pin.sym} 1480 900 0 0 {name=l182 lab=sel_b}
C {lab_pin.sym} 1520 930 0 0 {name=l183 lab=vdd}
C {lab_pin.sym} 1520 900 0 0 {name=l184 lab=vdd}
T {1 fin, q0 is low during the load, so bit 1 is not clocked} 1480 945 0 0 0.15 0.15 {}
C {pfet.sym} 1760 900 0 0 {name=Nrs1 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1780 870 0 0 {name=l185 lab=q1}
C {lab_pin.sym} 1740 900 0 0 {name=l186 lab=rst_b}
C {lab_pin.sym} 1780 930 0 0 {name=l187 lab=vdd}
C {lab_pin.sym} 1780 900 0 0 {name=l188 lab=vdd}
T {1 fin, static hold in reset} 1740 945 0 0 0.15 0.15 {}
C {nfet.sym} 2020 900 0 0 {name=Nld2 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2040 870 0 0 {name=l189 lab=b2}
C {lab_pin.sym} 2000 900 0 0 {name=l190 lab=sel}
C {lab_pin.sym} 2040 930 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 2040 900 0 0 {name=l192 lab=vss}
T {1 fin, the clock is high during the load, so pulling b low sets q} 2000 945 0 0 0.15 0.15 {}
C {nfet.sym} 2280 900 0 0 {name=Nrs2 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2300 870 0 0 {name=l193 lab=b2}
C {lab_pin.sym} 2260 900 0 0 {name=l194 lab=rst}
C {lab_pin.sym} 2300 930 0 0 {name=l195 lab=vss}
C {lab_pin.sym} 2300 900 0 0 {name=l196 lab=vss}
T {1 fin, static hold in reset} 2260 945 0 0 0.15 0.15 {}
C {nfet.sym} 2540 900 0 0 {name=Nld3 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2560 870 0 0 {name=l197 lab=b3}
C {lab_pin.sym} 2520 900 0 0 {name=l198 lab=sel}
C {lab_pin.sym} 2560 930 0 0 {name=l199 lab=vss}
C {lab_pin.sym} 2560 900 0 0 {name=l200 lab=vss}
T {1 fin, the clock is high during the load, so pulling b low sets q} 2520 945 0 0 0.15 0.15 {}
C {nfet.sym} 200 1100 0 0 {name=Nrs3 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 220 1070 0 0 {name=l201 lab=b3}
C {lab_pin.sym} 180 1100 0 0 {name=l202 lab=rst}
C {lab_pin.sym} 220 1130 0 0 {name=l203 lab=vss}
C {lab_pin.sym} 220 1100 0 0 {name=l204 lab=vss}
T {1 fin, static hold in reset} 180 1145 0 0 0.15 0.15 {}
C {pfet.sym} 460 1100 0 0 {name=Nqb0p model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 480 1070 0 0 {name=l205 lab=qb0}
C {lab_pin.sym} 440 1100 0 0 {name=l206 lab=q0}
C {lab_pin.sym} 480 1130 0 0 {name=l207 lab=vdd}
C {lab_pin.sym} 480 1100 0 0 {name=l208 lab=vdd}
T {1 fin, drives two pass gates} 440 1145 0 0 0.15 0.15 {}
C {nfet.sym} 720 1100 0 0 {name=Nqb0n model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 740 1070 0 0 {name=l209 lab=qb0}
C {lab_pin.sym} 700 1100 0 0 {name=l210 lab=q0}
C {lab_pin.sym} 740 1130 0 0 {name=l211 lab=vss}
C {lab_pin.sym} 740 1100 0 0 {name=l212 lab=vss}
T {1 fin, drives two pass gates} 700 1145 0 0 0.15 0.15 {}
C {pfet.sym} 980 1100 0 0 {name=Nnb0p model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1000 1070 0 0 {name=l213 lab=nb0}
C {lab_pin.sym} 960 1100 0 0 {name=l214 lab=n0}
C {lab_pin.sym} 1000 1130 0 0 {name=l215 lab=vdd}
C {lab_pin.sym} 1000 1100 0 0 {name=l216 lab=vdd}
T {1 fin, static} 960 1145 0 0 0.15 0.15 {}
C {nfet.sym} 1240 1100 0 0 {name=Nnb0n model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1260 1070 0 0 {name=l217 lab=nb0}
C {lab_pin.sym} 1220 1100 0 0 {name=l218 lab=n0}
C {lab_pin.sym} 1260 1130 0 0 {name=l219 lab=vss}
C {lab_pin.sym} 1260 1100 0 0 {name=l220 lab=vss}
T {1 fin, static} 1220 1145 0 0 0.15 0.15 {}
C {nfet.sym} 1500 1100 0 0 {name=Nx0a model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1520 1070 0 0 {name=l221 lab=x0}
C {lab_pin.sym} 1480 1100 0 0 {name=l222 lab=nb0}
C {lab_pin.sym} 1520 1130 0 0 {name=l223 lab=q0}
C {lab_pin.sym} 1520 1100 0 0 {name=l224 lab=vss}
T {minimum pass gate} 1480 1145 0 0 0.15 0.15 {}
C {pfet.sym} 1760 1100 0 0 {name=Nx0b model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1780 1070 0 0 {name=l225 lab=x0}
C {lab_pin.sym} 1740 1100 0 0 {name=l226 lab=n0}
C {lab_pin.sym} 1780 1130 0 0 {name=l227 lab=q0}
C {lab_pin.sym} 1780 1100 0 0 {name=l228 lab=vdd}
T {minimum pass gate} 1740 1145 0 0 0.15 0.15 {}
C {nfet.sym} 2020 1100 0 0 {name=Nx0c model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2040 1070 0 0 {name=l229 lab=x0}
C {lab_pin.sym} 2000 1100 0 0 {name=l230 lab=n0}
C {lab_pin.sym} 2040 1130 0 0 {name=l231 lab=qb0}
C {lab_pin.sym} 2040 1100 0 0 {name=l232 lab=vss}
T {minimum pass gate} 2000 1145 0 0 0.15 0.15 {}
C {pfet.sym} 2280 1100 0 0 {name=Nx0d model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2300 1070 0 0 {name=l233 lab=x0}
C {lab_pin.sym} 2260 1100 0 0 {name=l234 lab=nb0}
C {lab_pin.sym} 2300 1130 0 0 {name=l235 lab=qb0}
C {lab_pin.sym} 2300 1100 0 0 {name=l236 lab=vdd}
T {minimum pass gate} 2260 1145 0 0 0.15 0.15 {}
C {pfet.sym} 2540 1100 0 0 {name=Nqb1p model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2560 1070 0 0 {name=l237 lab=qb1}
C {lab_pin.sym} 2520 1100 0 0 {name=l238 lab=q1}
C {lab_pin.sym} 2560 1130 0 0 {name=l239 lab=vdd}
C {lab_pin.sym} 2560 1100 0 0 {name=l240 lab=vdd}
T {1 fin, drives two pass gates} 2520 1145 0 0 0.15 0.15 {}
C {nfet.sym} 200 1300 0 0 {name=Nqb1n model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 220 1270 0 0 {name=l241 lab=qb1}
C {lab_pin.sym} 180 1300 0 0 {name=l242 lab=q1}
C {lab_pin.sym} 220 1330 0 0 {name=l243 lab=vss}
C {lab_pin.sym} 220 1300 0 0 {name=l244 lab=vss}
T {1 fin, drives two pass gates} 180 1345 0 0 0.15 0.15 {}
C {pfet.sym} 460 1300 0 0 {name=Nnb1p model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 480 1270 0 0 {name=l245 lab=nb1}
C {lab_pin.sym} 440 1300 0 0 {name=l246 lab=n1}
C {lab_pin.sym} 480 1330 0 0 {name=l247 lab=vdd}
C {lab_pin.sym} 480 1300 0 0 {name=l248 lab=vdd}
T {1 fin, static} 440 1345 0 0 0.15 0.15 {}
C {nfet.sym} 720 1300 0 0 {name=Nnb1n model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 740 1270 0 0 {name=l249 lab=nb1}
C {lab_pin.sym} 700 1300 0 0 {name=l250 lab=n1}
C {lab_pin.sym} 740 1330 0 0 {name=l251 lab=vss}
C {lab_pin.sym} 740 1300 0 0 {name=l252 lab=vss}
T {1 fin, static} 700 1345 0 0 0.15 0.15 {}
C {nfet.sym} 980 1300 0 0 {name=Nx1a model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1000 1270 0 0 {name=l253 lab=x1}
C {lab_pin.sym} 960 1300 0 0 {name=l254 lab=nb1}
C {lab_pin.sym} 1000 1330 0 0 {name=l255 lab=q1}
C {lab_pin.sym} 1000 1300 0 0 {name=l256 lab=vss}
T {minimum pass gate} 960 1345 0 0 0.15 0.15 {}
C {pfet.sym} 1240 1300 0 0 {name=Nx1b model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1260 1270 0 0 {name=l257 lab=x1}
C {lab_pin.sym} 1220 1300 0 0 {name=l258 lab=n1}
C {lab_pin.sym} 1260 1330 0 0 {name=l259 lab=q1}
C {lab_pin.sym} 1260 1300 0 0 {name=l260 lab=vdd}
T {minimum pass gate} 1220 1345 0 0 0.15 0.15 {}
C {nfet.sym} 1500 1300 0 0 {name=Nx1c model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1520 1270 0 0 {name=l261 lab=x1}
C {lab_pin.sym} 1480 1300 0 0 {name=l262 lab=n1}
C {lab_pin.sym} 1520 1330 0 0 {name=l263 lab=qb1}
C {lab_pin.sym} 1520 1300 0 0 {name=l264 lab=vss}
T {minimum pass gate} 1480 1345 0 0 0.15 0.15 {}
C {pfet.sym} 1760 1300 0 0 {name=Nx1d model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1780 1270 0 0 {name=l265 lab=x1}
C {lab_pin.sym} 1740 1300 0 0 {name=l266 lab=nb1}
C {lab_pin.sym} 1780 1330 0 0 {name=l267 lab=qb1}
C {lab_pin.sym} 1780 1300 0 0 {name=l268 lab=vdd}
T {minimum pass gate} 1740 1345 0 0 0.15 0.15 {}
C {pfet.sym} 2020 1300 0 0 {name=Nqb2p model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2040 1270 0 0 {name=l269 lab=qb2}
C {lab_pin.sym} 2000 1300 0 0 {name=l270 lab=q2}
C {lab_pin.sym} 2040 1330 0 0 {name=l271 lab=vdd}
C {lab_pin.sym} 2040 1300 0 0 {name=l272 lab=vdd}
T {1 fin, drives two pass gates} 2000 1345 0 0 0.15 0.15 {}
C {nfet.sym} 2280 1300 0 0 {name=Nqb2n model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2300 1270 0 0 {name=l273 lab=qb2}
C {lab_pin.sym} 2260 1300 0 0 {name=l274 lab=q2}
C {lab_pin.sym} 2300 1330 0 0 {name=l275 lab=vss}
C {lab_pin.sym} 2300 1300 0 0 {name=l276 lab=vss}
T {1 fin, drives two pass gates} 2260 1345 0 0 0.15 0.15 {}
C {pfet.sym} 2540 1300 0 0 {name=Nnb2p model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2560 1270 0 0 {name=l277 lab=nb2}
C {lab_pin.sym} 2520 1300 0 0 {name=l278 lab=n2}
C {lab_pin.sym} 2560 1330 0 0 {name=l279 lab=vdd}
C {lab_pin.sym} 2560 1300 0 0 {name=l280 lab=vdd}
T {1 fin, static} 2520 1345 0 0 0.15 0.15 {}
C {nfet.sym} 200 1500 0 0 {name=Nnb2n model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 220 1470 0 0 {name=l281 lab=nb2}
C {lab_pin.sym} 180 1500 0 0 {name=l282 lab=n2}
C {lab_pin.sym} 220 1530 0 0 {name=l283 lab=vss}
C {lab_pin.sym} 220 1500 0 0 {name=l284 lab=vss}
T {1 fin, static} 180 1545 0 0 0.15 0.15 {}
C {nfet.sym} 460 1500 0 0 {name=Nx2a model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 480 1470 0 0 {name=l285 lab=x2}
C {lab_pin.sym} 440 1500 0 0 {name=l286 lab=nb2}
C {lab_pin.sym} 480 1530 0 0 {name=l287 lab=q2}
C {lab_pin.sym} 480 1500 0 0 {name=l288 lab=vss}
T {minimum pass gate} 440 1545 0 0 0.15 0.15 {}
C {pfet.sym} 720 1500 0 0 {name=Nx2b model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 740 1470 0 0 {name=l289 lab=x2}
C {lab_pin.sym} 700 1500 0 0 {name=l290 lab=n2}
C {lab_pin.sym} 740 1530 0 0 {name=l291 lab=q2}
C {lab_pin.sym} 740 1500 0 0 {name=l292 lab=vdd}
T {minimum pass gate} 700 1545 0 0 0.15 0.15 {}
C {nfet.sym} 980 1500 0 0 {name=Nx2c model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1000 1470 0 0 {name=l293 lab=x2}
C {lab_pin.sym} 960 1500 0 0 {name=l294 lab=n2}
C {lab_pin.sym} 1000 1530 0 0 {name=l295 lab=qb2}
C {lab_pin.sym} 1000 1500 0 0 {name=l296 lab=vss}
T {minimum pass gate} 960 1545 0 0 0.15 0.15 {}
C {pfet.sym} 1240 1500 0 0 {name=Nx2d model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1260 1470 0 0 {name=l297 lab=x2}
C {lab_pin.sym} 1220 1500 0 0 {name=l298 lab=nb2}
C {lab_pin.sym} 1260 1530 0 0 {name=l299 lab=qb2}
C {lab_pin.sym} 1260 1500 0 0 {name=l300 lab=vdd}
T {minimum pass gate} 1220 1545 0 0 0.15 0.15 {}
C {pfet.sym} 1500 1500 0 0 {name=Nqb3p model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1520 1470 0 0 {name=l301 lab=qb3}
C {lab_pin.sym} 1480 1500 0 0 {name=l302 lab=q3}
C {lab_pin.sym} 1520 1530 0 0 {name=l303 lab=vdd}
C {lab_pin.sym} 1520 1500 0 0 {name=l304 lab=vdd}
T {1 fin, drives two pass gates} 1480 1545 0 0 0.15 0.15 {}
C {nfet.sym} 1760 1500 0 0 {name=Nqb3n model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1780 1470 0 0 {name=l305 lab=qb3}
C {lab_pin.sym} 1740 1500 0 0 {name=l306 lab=q3}
C {lab_pin.sym} 1780 1530 0 0 {name=l307 lab=vss}
C {lab_pin.sym} 1780 1500 0 0 {name=l308 lab=vss}
T {1 fin, drives two pass gates} 1740 1545 0 0 0.15 0.15 {}
C {pfet.sym} 2020 1500 0 0 {name=Nnb3p model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2040 1470 0 0 {name=l309 lab=nb3}
C {lab_pin.sym} 2000 1500 0 0 {name=l310 lab=n3}
C {lab_pin.sym} 2040 1530 0 0 {name=l311 lab=vdd}
C {lab_pin.sym} 2040 1500 0 0 {name=l312 lab=vdd}
T {1 fin, static} 2000 1545 0 0 0.15 0.15 {}
C {nfet.sym} 2280 1500 0 0 {name=Nnb3n model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2300 1470 0 0 {name=l313 lab=nb3}
C {lab_pin.sym} 2260 1500 0 0 {name=l314 lab=n3}
C {lab_pin.sym} 2300 1530 0 0 {name=l315 lab=vss}
C {lab_pin.sym} 2300 1500 0 0 {name=l316 lab=vss}
T {1 fin, static} 2260 1545 0 0 0.15 0.15 {}
C {nfet.sym} 2540 1500 0 0 {name=Nx3a model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2560 1470 0 0 {name=l317 lab=x3}
C {lab_pin.sym} 2520 1500 0 0 {name=l318 lab=nb3}
C {lab_pin.sym} 2560 1530 0 0 {name=l319 lab=q3}
C {lab_pin.sym} 2560 1500 0 0 {name=l320 lab=vss}
T {minimum pass gate} 2520 1545 0 0 0.15 0.15 {}
C {pfet.sym} 200 1700 0 0 {name=Nx3b model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 220 1670 0 0 {name=l321 lab=x3}
C {lab_pin.sym} 180 1700 0 0 {name=l322 lab=n3}
C {lab_pin.sym} 220 1730 0 0 {name=l323 lab=q3}
C {lab_pin.sym} 220 1700 0 0 {name=l324 lab=vdd}
T {minimum pass gate} 180 1745 0 0 0.15 0.15 {}
C {nfet.sym} 460 1700 0 0 {name=Nx3c model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 480 1670 0 0 {name=l325 lab=x3}
C {lab_pin.sym} 440 1700 0 0 {name=l326 lab=n3}
C {lab_pin.sym} 480 1730 0 0 {name=l327 lab=qb3}
C {lab_pin.sym} 480 1700 0 0 {name=l328 lab=vss}
T {minimum pass gate} 440 1745 0 0 0.15 0.15 {}
C {pfet.sym} 720 1700 0 0 {name=Nx3d model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 740 1670 0 0 {name=l329 lab=x3}
C {lab_pin.sym} 700 1700 0 0 {name=l330 lab=nb3}
C {lab_pin.sym} 740 1730 0 0 {name=l331 lab=qb3}
C {lab_pin.sym} 740 1700 0 0 {name=l332 lab=vdd}
T {minimum pass gate} 700 1745 0 0 0.15 0.15 {}
C {pfet.sym} 980 1700 0 0 {name=Nrtp0 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1000 1670 0 0 {name=l333 lab=ur}
C {lab_pin.sym} 960 1700 0 0 {name=l334 lab=x0}
C {lab_pin.sym} 1000 1730 0 0 {name=l335 lab=vdd}
C {lab_pin.sym} 1000 1700 0 0 {name=l336 lab=vdd}
T {1 fin, half a cycle to charge} 960 1745 0 0 0.15 0.15 {}
C {pfet.sym} 1240 1700 0 0 {name=Nrtp1 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1260 1670 0 0 {name=l337 lab=ur}
C {lab_pin.sym} 1220 1700 0 0 {name=l338 lab=x1}
C {lab_pin.sym} 1260 1730 0 0 {name=l339 lab=vdd}
C {lab_pin.sym} 1260 1700 0 0 {name=l340 lab=vdd}
T {1 fin, half a cycle to charge} 1220 1745 0 0 0.15 0.15 {}
C {pfet.sym} 1500 1700 0 0 {name=Nrtp2 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1520 1670 0 0 {name=l341 lab=ur}
C {lab_pin.sym} 1480 1700 0 0 {name=l342 lab=x2}
C {lab_pin.sym} 1520 1730 0 0 {name=l343 lab=vdd}
C {lab_pin.sym} 1520 1700 0 0 {name=l344 lab=vdd}
T {1 fin, half a cycle to charge} 1480 1745 0 0 0.15 0.15 {}
C {pfet.sym} 1760 1700 0 0 {name=Nrtp3 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1780 1670 0 0 {name=l345 lab=ur}
C {lab_pin.sym} 1740 1700 0 0 {name=l346 lab=x3}
C {lab_pin.sym} 1780 1730 0 0 {name=l347 lab=vdd}
C {lab_pin.sym} 1780 1700 0 0 {name=l348 lab=vdd}
T {1 fin, half a cycle to charge} 1740 1745 0 0 0.15 0.15 {}
C {pfet.sym} 2020 1700 0 0 {name=Nrtpc model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2040 1670 0 0 {name=l349 lab=ar}
C {lab_pin.sym} 2000 1700 0 0 {name=l350 lab=ck}
C {lab_pin.sym} 2040 1730 0 0 {name=l351 lab=ur}
C {lab_pin.sym} 2040 1700 0 0 {name=l352 lab=vdd}
T {1 fin, half a cycle to charge} 2000 1745 0 0 0.15 0.15 {}
C {nfet.sym} 2280 1700 0 0 {name=Nrtn3 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2300 1670 0 0 {name=l353 lab=ar}
C {lab_pin.sym} 2260 1700 0 0 {name=l354 lab=x3}
C {lab_pin.sym} 2300 1730 0 0 {name=l355 lab=sr2}
C {lab_pin.sym} 2300 1700 0 0 {name=l356 lab=vss}
T {1 fin, x3 settles last, so it sits next to the output} 2260 1745 0 0 0.15 0.15 {}
C {nfet.sym} 2540 1700 0 0 {name=Nrtn2 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2560 1670 0 0 {name=l357 lab=sr2}
C {lab_pin.sym} 2520 1700 0 0 {name=l358 lab=x2}
C {lab_pin.sym} 2560 1730 0 0 {name=l359 lab=sr1}
C {lab_pin.sym} 2560 1700 0 0 {name=l360 lab=vss}
T {1 fin, a whole cycle to discharge} 2520 1745 0 0 0.15 0.15 {}
C {nfet.sym} 200 1900 0 0 {name=Nrtn1 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 220 1870 0 0 {name=l361 lab=sr1}
C {lab_pin.sym} 180 1900 0 0 {name=l362 lab=x1}
C {lab_pin.sym} 220 1930 0 0 {name=l363 lab=sr0}
C {lab_pin.sym} 220 1900 0 0 {name=l364 lab=vss}
T {1 fin, a whole cycle to discharge} 180 1945 0 0 0.15 0.15 {}
C {nfet.sym} 460 1900 0 0 {name=Nrtn0 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 480 1870 0 0 {name=l365 lab=sr0}
C {lab_pin.sym} 440 1900 0 0 {name=l366 lab=x0}
C {lab_pin.sym} 480 1930 0 0 {name=l367 lab=vss}
C {lab_pin.sym} 480 1900 0 0 {name=l368 lab=vss}
T {1 fin, a whole cycle to discharge} 440 1945 0 0 0.15 0.15 {}
C {pfet.sym} 720 1900 0 0 {name=Nrtpb model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 740 1870 0 0 {name=l369 lab=br}
C {lab_pin.sym} 700 1900 0 0 {name=l370 lab=ck}
C {lab_pin.sym} 740 1930 0 0 {name=l371 lab=vdd}
C {lab_pin.sym} 740 1900 0 0 {name=l372 lab=vdd}
T {1 fin precharge} 700 1945 0 0 0.15 0.15 {}
C {nfet.sym} 980 1900 0 0 {name=Nrtn4 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1000 1870 0 0 {name=l373 lab=br}
C {lab_pin.sym} 960 1900 0 0 {name=l374 lab=ar}
C {lab_pin.sym} 1000 1930 0 0 {name=l375 lab=mr}
C {lab_pin.sym} 1000 1900 0 0 {name=l376 lab=vss}
T {1 fin, one gate load} 960 1945 0 0 0.15 0.15 {}
C {nfet.sym} 1240 1900 0 0 {name=Nrtn5 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1260 1870 0 0 {name=l377 lab=mr}
C {lab_pin.sym} 1220 1900 0 0 {name=l378 lab=ck}
C {lab_pin.sym} 1260 1930 0 0 {name=l379 lab=vss}
C {lab_pin.sym} 1260 1900 0 0 {name=l380 lab=vss}
T {1 fin, one gate load} 1220 1945 0 0 0.15 0.15 {}
C {pfet.sym} 1500 1900 0 0 {name=Nrtpo model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1520 1870 0 0 {name=l381 lab=armed_b}
C {lab_pin.sym} 1480 1900 0 0 {name=l382 lab=br}
C {lab_pin.sym} 1520 1930 0 0 {name=l383 lab=vdd}
C {lab_pin.sym} 1520 1900 0 0 {name=l384 lab=vdd}
T {1 fin, drives only the sel gate} 1480 1945 0 0 0.15 0.15 {}
C {nfet.sym} 1760 1900 0 0 {name=Nrtn6 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1780 1870 0 0 {name=l385 lab=armed_b}
C {lab_pin.sym} 1740 1900 0 0 {name=l386 lab=br}
C {lab_pin.sym} 1780 1930 0 0 {name=l387 lab=or}
C {lab_pin.sym} 1780 1900 0 0 {name=l388 lab=vss}
T {1 fin, drives only the sel gate} 1740 1945 0 0 0.15 0.15 {}
C {nfet.sym} 2020 1900 0 0 {name=Nrtn7 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2040 1870 0 0 {name=l389 lab=or}
C {lab_pin.sym} 2000 1900 0 0 {name=l390 lab=ck}
C {lab_pin.sym} 2040 1930 0 0 {name=l391 lab=vss}
C {lab_pin.sym} 2040 1900 0 0 {name=l392 lab=vss}
T {1 fin, drives only the sel gate} 2000 1945 0 0 0.15 0.15 {}
C {pfet.sym} 2280 1900 0 0 {name=Nrtrs model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2300 1870 0 0 {name=l393 lab=armed_b}
C {lab_pin.sym} 2260 1900 0 0 {name=l394 lab=rst_b}
C {lab_pin.sym} 2300 1930 0 0 {name=l395 lab=vdd}
C {lab_pin.sym} 2300 1900 0 0 {name=l396 lab=vdd}
T {1 fin keeps sel closed in reset} 2260 1945 0 0 0.15 0.15 {}
C {pfet.sym} 2540 1900 0 0 {name=Nsela model=pmos_slvt l=20n nfin=3}
C {lab_pin.sym} 2560 1870 0 0 {name=l397 lab=ps}
C {lab_pin.sym} 2520 1900 0 0 {name=l398 lab=armed_b}
C {lab_pin.sym} 2560 1930 0 0 {name=l399 lab=vdd}
C {lab_pin.sym} 2560 1900 0 0 {name=l400 lab=vdd}
T {3 fins slvt, ph3 sits next to the output for a fast rise} 2520 1945 0 0 0.15 0.15 {}
C {pfet.sym} 200 2100 0 0 {name=Nselp model=pmos_slvt l=20n nfin=3}
C {lab_pin.sym} 220 2070 0 0 {name=l401 lab=sel}
C {lab_pin.sym} 180 2100 0 0 {name=l402 lab=ph3}
C {lab_pin.sym} 220 2130 0 0 {name=l403 lab=ps}
C {lab_pin.sym} 220 2100 0 0 {name=l404 lab=vdd}
T {3 fins slvt, sel must rise well before ph5 falls} 180 2145 0 0 0.15 0.15 {}
C {nfet.sym} 460 2100 0 0 {name=Nseln model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 480 2070 0 0 {name=l405 lab=sel}
C {lab_pin.sym} 440 2100 0 0 {name=l406 lab=ph3}
C {lab_pin.sym} 480 2130 0 0 {name=l407 lab=vss}
C {lab_pin.sym} 480 2100 0 0 {name=l408 lab=vss}
T {2 fins, sel must fall well before ph5 rises} 440 2145 0 0 0.15 0.15 {}
C {nfet.sym} 720 2100 0 0 {name=Nselm model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 740 2070 0 0 {name=l409 lab=sel}
C {lab_pin.sym} 700 2100 0 0 {name=l410 lab=armed_b}
C {lab_pin.sym} 740 2130 0 0 {name=l411 lab=vss}
C {lab_pin.sym} 740 2100 0 0 {name=l412 lab=vss}
T {1 fin, not timing critical} 700 2145 0 0 0.15 0.15 {}
C {pfet.sym} 980 2100 0 0 {name=Nselbp model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 1000 2070 0 0 {name=l413 lab=sel_b}
C {lab_pin.sym} 960 2100 0 0 {name=l414 lab=sel}
C {lab_pin.sym} 1000 2130 0 0 {name=l415 lab=vdd}
C {lab_pin.sym} 1000 2100 0 0 {name=l416 lab=vdd}
T {4 and 3 fins slvt drive the mux and the fb gate} 960 2145 0 0 0.15 0.15 {}
C {nfet.sym} 1240 2100 0 0 {name=Nselbn model=nmos_slvt l=20n nfin=3}
C {lab_pin.sym} 1260 2070 0 0 {name=l417 lab=sel_b}
C {lab_pin.sym} 1220 2100 0 0 {name=l418 lab=sel}
C {lab_pin.sym} 1260 2130 0 0 {name=l419 lab=vss}
C {lab_pin.sym} 1260 2100 0 0 {name=l420 lab=vss}
T {4 and 3 fins slvt drive the mux and the fb gate} 1220 2145 0 0 0.15 0.15 {}
C {pfet.sym} 1500 2100 0 0 {name=Nfbs model=pmos_rvt l=20n nfin=3}
C {lab_pin.sym} 1520 2070 0 0 {name=l421 lab=pf}
C {lab_pin.sym} 1480 2100 0 0 {name=l422 lab=sel_b}
C {lab_pin.sym} 1520 2130 0 0 {name=l423 lab=vdd}
C {lab_pin.sym} 1520 2100 0 0 {name=l424 lab=vdd}
T {3 fins each in the stack, rise into 1.2 ff} 1480 2145 0 0 0.15 0.15 {}
C {pfet.sym} 1760 2100 0 0 {name=Nfbp model=pmos_rvt l=20n nfin=3}
C {lab_pin.sym} 1780 2070 0 0 {name=l425 lab=fb}
C {lab_pin.sym} 1740 2100 0 0 {name=l426 lab=ph5}
C {lab_pin.sym} 1780 2130 0 0 {name=l427 lab=pf}
C {lab_pin.sym} 1780 2100 0 0 {name=l428 lab=vdd}
T {ph5 next to the output, rise into 1.2 ff} 1740 2145 0 0 0.15 0.15 {}
C {nfet.sym} 2020 2100 0 0 {name=Nfbn model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2040 2070 0 0 {name=l429 lab=fb}
C {lab_pin.sym} 2000 2100 0 0 {name=l430 lab=ph5}
C {lab_pin.sym} 2040 2130 0 0 {name=l431 lab=vss}
C {lab_pin.sym} 2040 2100 0 0 {name=l432 lab=vss}
T {1 fin, fb only needs to fall before the next edge} 2000 2145 0 0 0.15 0.15 {}
C {nfet.sym} 2280 2100 0 0 {name=Nfbm model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2300 2070 0 0 {name=l433 lab=fb}
C {lab_pin.sym} 2260 2100 0 0 {name=l434 lab=sel_b}
C {lab_pin.sym} 2300 2130 0 0 {name=l435 lab=vss}
C {lab_pin.sym} 2300 2100 0 0 {name=l436 lab=vss}
T {1 fin, ends the fb pulse} 2260 2145 0 0 0.15 0.15 {}
C {pfet.sym} 2540 2100 0 0 {name=Nrps model=pmos_rvt l=20n nfin=3}
C {lab_pin.sym} 2560 2070 0 0 {name=l437 lab=pr}
C {lab_pin.sym} 2520 2100 0 0 {name=l438 lab=vss}
C {lab_pin.sym} 2560 2130 0 0 {name=l439 lab=vdd}
C {lab_pin.sym} 2560 2100 0 0 {name=l440 lab=vdd}
T {same sizes and pin order as the fb gate, so rpfd matches fb} 2520 2145 0 0 0.15 0.15 {}
C {pfet.sym} 200 2300 0 0 {name=Nrpp model=pmos_rvt l=20n nfin=3}
C {lab_pin.sym} 220 2270 0 0 {name=l441 lab=rpfd}
C {lab_pin.sym} 180 2300 0 0 {name=l442 lab=refd}
C {lab_pin.sym} 220 2330 0 0 {name=l443 lab=pr}
C {lab_pin.sym} 220 2300 0 0 {name=l444 lab=vdd}
T {same as the fb gate} 180 2345 0 0 0.15 0.15 {}
C {nfet.sym} 460 2300 0 0 {name=Nrpn model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 480 2270 0 0 {name=l445 lab=rpfd}
C {lab_pin.sym} 440 2300 0 0 {name=l446 lab=refd}
C {lab_pin.sym} 480 2330 0 0 {name=l447 lab=vss}
C {lab_pin.sym} 480 2300 0 0 {name=l448 lab=vss}
T {same as the fb gate} 440 2345 0 0 0.15 0.15 {}
C {nfet.sym} 720 2300 0 0 {name=Nrpm model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 740 2270 0 0 {name=l449 lab=rpfd}
C {lab_pin.sym} 700 2300 0 0 {name=l450 lab=vss}
C {lab_pin.sym} 740 2330 0 0 {name=l451 lab=vss}
C {lab_pin.sym} 740 2300 0 0 {name=l452 lab=vss}
T {off, kept for the same output load as the fb gate} 700 2345 0 0 0.15 0.15 {}
C {pfet.sym} 980 2300 0 0 {name=Nclrd model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1000 2270 0 0 {name=l453 lab=pc}
C {lab_pin.sym} 960 2300 0 0 {name=l454 lab=dly}
C {lab_pin.sym} 1000 2330 0 0 {name=l455 lab=vdd}
C {lab_pin.sym} 1000 2300 0 0 {name=l456 lab=vdd}
T {2 fins, one pfd reset input and 0.5 ff} 960 2345 0 0 0.15 0.15 {}
C {pfet.sym} 1240 2300 0 0 {name=Nclrs model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1260 2270 0 0 {name=l457 lab=clr}
C {lab_pin.sym} 1220 2300 0 0 {name=l458 lab=sel}
C {lab_pin.sym} 1260 2330 0 0 {name=l459 lab=pc}
C {lab_pin.sym} 1260 2300 0 0 {name=l460 lab=vdd}
T {2 fins, one pfd reset input and 0.5 ff} 1220 2345 0 0 0.15 0.15 {}
C {nfet.sym} 1500 2300 0 0 {name=Nclrn model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1520 2270 0 0 {name=l461 lab=clr}
C {lab_pin.sym} 1480 2300 0 0 {name=l462 lab=sel}
C {lab_pin.sym} 1520 2330 0 0 {name=l463 lab=vss}
C {lab_pin.sym} 1520 2300 0 0 {name=l464 lab=vss}
T {1 fin, not timing critical} 1480 2345 0 0 0.15 0.15 {}
C {nfet.sym} 1760 2300 0 0 {name=Nclrm model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1780 2270 0 0 {name=l465 lab=clr}
C {lab_pin.sym} 1740 2300 0 0 {name=l466 lab=dly}
C {lab_pin.sym} 1780 2330 0 0 {name=l467 lab=vss}
C {lab_pin.sym} 1780 2300 0 0 {name=l468 lab=vss}
T {1 fin, not timing critical} 1740 2345 0 0 0.15 0.15 {}
C {nfet.sym} 2020 2300 0 0 {name=Nclrq model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2040 2270 0 0 {name=l469 lab=dly}
C {lab_pin.sym} 2000 2300 0 0 {name=l470 lab=sel}
C {lab_pin.sym} 2040 2330 0 0 {name=l471 lab=vss}
C {lab_pin.sym} 2040 2300 0 0 {name=l472 lab=vss}
T {1 fin empties c1 while sel is high, so the clr width does not follow the ring rate} 2000 2345 0 0 0.15 0.15 {}
C {res.sym} 200 2500 0 0 {name=R1 value="\{36k*rscale\}" m=1}
C {lab_pin.sym} 200 2470 0 0 {name=l473 lab=sel_b}
C {lab_pin.sym} 200 2530 0 0 {name=l474 lab=dly}
T {sets the clr width with c1} 220 2540 0 0 0.15 0.15 {}
C {wcap.sym} 400 2500 0 0 {name=C1 value="\{1f*cscale\}"}
C {lab_pin.sym} 400 2470 0 0 {name=l475 lab=dly}
C {lab_pin.sym} 400 2530 0 0 {name=l476 lab=vss}
T {with r1 sets a clr width near 55 ps at tt} 420 2540 0 0 0.15 0.15 {}
C {wcap.sym} 200 2700 0 0 {name=Cw0 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 200 2670 0 0 {name=l477 lab=a0}
C {lab_pin.sym} 200 2730 0 0 {name=l478 lab=vss}
C {wcap.sym} 320 2700 0 0 {name=Cw1 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 320 2670 0 0 {name=l479 lab=a1}
C {lab_pin.sym} 320 2730 0 0 {name=l480 lab=vss}
C {wcap.sym} 440 2700 0 0 {name=Cw2 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 440 2670 0 0 {name=l481 lab=a2}
C {lab_pin.sym} 440 2730 0 0 {name=l482 lab=vss}
C {wcap.sym} 560 2700 0 0 {name=Cw3 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 560 2670 0 0 {name=l483 lab=a3}
C {lab_pin.sym} 560 2730 0 0 {name=l484 lab=vss}
C {wcap.sym} 680 2700 0 0 {name=Cw4 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 680 2670 0 0 {name=l485 lab=ar}
C {lab_pin.sym} 680 2730 0 0 {name=l486 lab=vss}
C {wcap.sym} 800 2700 0 0 {name=Cw5 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 800 2670 0 0 {name=l487 lab=armed_b}
C {lab_pin.sym} 800 2730 0 0 {name=l488 lab=vss}
C {wcap.sym} 920 2700 0 0 {name=Cw6 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 920 2670 0 0 {name=l489 lab=b0}
C {lab_pin.sym} 920 2730 0 0 {name=l490 lab=vss}
C {wcap.sym} 1040 2700 0 0 {name=Cw7 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 1040 2670 0 0 {name=l491 lab=b1}
C {lab_pin.sym} 1040 2730 0 0 {name=l492 lab=vss}
C {wcap.sym} 1160 2700 0 0 {name=Cw8 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 1160 2670 0 0 {name=l493 lab=b2}
C {lab_pin.sym} 1160 2730 0 0 {name=l494 lab=vss}
C {wcap.sym} 1280 2700 0 0 {name=Cw9 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 1280 2670 0 0 {name=l495 lab=b3}
C {lab_pin.sym} 1280 2730 0 0 {name=l496 lab=vss}
C {wcap.sym} 1400 2700 0 0 {name=Cw10 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 1400 2670 0 0 {name=l497 lab=br}
C {lab_pin.sym} 1400 2730 0 0 {name=l498 lab=vss}
C {wcap.sym} 1520 2700 0 0 {name=Cw11 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 1520 2670 0 0 {name=l499 lab=ck}
C {lab_pin.sym} 1520 2730 0 0 {name=l500 lab=vss}
C {wcap.sym} 1640 2700 0 0 {name=Cw12 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 1640 2670 0 0 {name=l501 lab=ck_b}
C {lab_pin.sym} 1640 2730 0 0 {name=l502 lab=vss}
C {wcap.sym} 1760 2700 0 0 {name=Cw13 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 1760 2670 0 0 {name=l503 lab=dly}
C {lab_pin.sym} 1760 2730 0 0 {name=l504 lab=vss}
C {wcap.sym} 1880 2700 0 0 {name=Cw14 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 1880 2670 0 0 {name=l505 lab=m0}
C {lab_pin.sym} 1880 2730 0 0 {name=l506 lab=vss}
C {wcap.sym} 2000 2700 0 0 {name=Cw15 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 2000 2670 0 0 {name=l507 lab=m1}
C {lab_pin.sym} 2000 2730 0 0 {name=l508 lab=vss}
C {wcap.sym} 2120 2700 0 0 {name=Cw16 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 2120 2670 0 0 {name=l509 lab=m2}
C {lab_pin.sym} 2120 2730 0 0 {name=l510 lab=vss}
C {wcap.sym} 2240 2700 0 0 {name=Cw17 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 2240 2670 0 0 {name=l511 lab=m3}
C {lab_pin.sym} 2240 2730 0 0 {name=l512 lab=vss}
C {wcap.sym} 2360 2700 0 0 {name=Cw18 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 2360 2670 0 0 {name=l513 lab=mr}
C {lab_pin.sym} 2360 2730 0 0 {name=l514 lab=vss}
C {wcap.sym} 2480 2700 0 0 {name=Cw19 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 2480 2670 0 0 {name=l515 lab=nb0}
C {lab_pin.sym} 2480 2730 0 0 {name=l516 lab=vss}
C {wcap.sym} 200 2820 0 0 {name=Cw20 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 200 2790 0 0 {name=l517 lab=nb1}
C {lab_pin.sym} 200 2850 0 0 {name=l518 lab=vss}
C {wcap.sym} 320 2820 0 0 {name=Cw21 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 320 2790 0 0 {name=l519 lab=nb2}
C {lab_pin.sym} 320 2850 0 0 {name=l520 lab=vss}
C {wcap.sym} 440 2820 0 0 {name=Cw22 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 440 2790 0 0 {name=l521 lab=nb3}
C {lab_pin.sym} 440 2850 0 0 {name=l522 lab=vss}
C {wcap.sym} 560 2820 0 0 {name=Cw23 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 560 2790 0 0 {name=l523 lab=o0}
C {lab_pin.sym} 560 2850 0 0 {name=l524 lab=vss}
C {wcap.sym} 680 2820 0 0 {name=Cw24 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 680 2790 0 0 {name=l525 lab=o1}
C {lab_pin.sym} 680 2850 0 0 {name=l526 lab=vss}
C {wcap.sym} 800 2820 0 0 {name=Cw25 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 800 2790 0 0 {name=l527 lab=o2}
C {lab_pin.sym} 800 2850 0 0 {name=l528 lab=vss}
C {wcap.sym} 920 2820 0 0 {name=Cw26 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 920 2790 0 0 {name=l529 lab=o3}
C {lab_pin.sym} 920 2850 0 0 {name=l530 lab=vss}
C {wcap.sym} 1040 2820 0 0 {name=Cw27 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 1040 2790 0 0 {name=l531 lab=or}
C {lab_pin.sym} 1040 2850 0 0 {name=l532 lab=vss}
C {wcap.sym} 1160 2820 0 0 {name=Cw28 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 1160 2790 0 0 {name=l533 lab=pc}
C {lab_pin.sym} 1160 2850 0 0 {name=l534 lab=vss}
C {wcap.sym} 1280 2820 0 0 {name=Cw29 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 1280 2790 0 0 {name=l535 lab=pf}
C {lab_pin.sym} 1280 2850 0 0 {name=l536 lab=vss}
C {wcap.sym} 1400 2820 0 0 {name=Cw30 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 1400 2790 0 0 {name=l537 lab=pr}
C {lab_pin.sym} 1400 2850 0 0 {name=l538 lab=vss}
C {wcap.sym} 1520 2820 0 0 {name=Cw31 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 1520 2790 0 0 {name=l539 lab=ps}
C {lab_pin.sym} 1520 2850 0 0 {name=l540 lab=vss}
C {wcap.sym} 1640 2820 0 0 {name=Cw32 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 1640 2790 0 0 {name=l541 lab=q0}
C {lab_pin.sym} 1640 2850 0 0 {name=l542 lab=vss}
C {wcap.sym} 1760 2820 0 0 {name=Cw33 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 1760 2790 0 0 {name=l543 lab=q1}
C {lab_pin.sym} 1760 2850 0 0 {name=l544 lab=vss}
C {wcap.sym} 1880 2820 0 0 {name=Cw34 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 1880 2790 0 0 {name=l545 lab=q2}
C {lab_pin.sym} 1880 2850 0 0 {name=l546 lab=vss}
C {wcap.sym} 2000 2820 0 0 {name=Cw35 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 2000 2790 0 0 {name=l547 lab=q3}
C {lab_pin.sym} 2000 2850 0 0 {name=l548 lab=vss}
C {wcap.sym} 2120 2820 0 0 {name=Cw36 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 2120 2790 0 0 {name=l549 lab=qb0}
C {lab_pin.sym} 2120 2850 0 0 {name=l550 lab=vss}
C {wcap.sym} 2240 2820 0 0 {name=Cw37 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 2240 2790 0 0 {name=l551 lab=qb1}
C {lab_pin.sym} 2240 2850 0 0 {name=l552 lab=vss}
C {wcap.sym} 2360 2820 0 0 {name=Cw38 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 2360 2790 0 0 {name=l553 lab=qb2}
C {lab_pin.sym} 2360 2850 0 0 {name=l554 lab=vss}
C {wcap.sym} 2480 2820 0 0 {name=Cw39 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 2480 2790 0 0 {name=l555 lab=qb3}
C {lab_pin.sym} 2480 2850 0 0 {name=l556 lab=vss}
C {wcap.sym} 200 2940 0 0 {name=Cw40 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 200 2910 0 0 {name=l557 lab=rst}
C {lab_pin.sym} 200 2970 0 0 {name=l558 lab=vss}
C {wcap.sym} 320 2940 0 0 {name=Cw41 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 320 2910 0 0 {name=l559 lab=sr0}
C {lab_pin.sym} 320 2970 0 0 {name=l560 lab=vss}
C {wcap.sym} 440 2940 0 0 {name=Cw42 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 440 2910 0 0 {name=l561 lab=sr1}
C {lab_pin.sym} 440 2970 0 0 {name=l562 lab=vss}
C {wcap.sym} 560 2940 0 0 {name=Cw43 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 560 2910 0 0 {name=l563 lab=sr2}
C {lab_pin.sym} 560 2970 0 0 {name=l564 lab=vss}
C {wcap.sym} 680 2940 0 0 {name=Cw44 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 680 2910 0 0 {name=l565 lab=u0}
C {lab_pin.sym} 680 2970 0 0 {name=l566 lab=vss}
C {wcap.sym} 800 2940 0 0 {name=Cw45 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 800 2910 0 0 {name=l567 lab=u1}
C {lab_pin.sym} 800 2970 0 0 {name=l568 lab=vss}
C {wcap.sym} 920 2940 0 0 {name=Cw46 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 920 2910 0 0 {name=l569 lab=u2}
C {lab_pin.sym} 920 2970 0 0 {name=l570 lab=vss}
C {wcap.sym} 1040 2940 0 0 {name=Cw47 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 1040 2910 0 0 {name=l571 lab=u3}
C {lab_pin.sym} 1040 2970 0 0 {name=l572 lab=vss}
C {wcap.sym} 1160 2940 0 0 {name=Cw48 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 1160 2910 0 0 {name=l573 lab=ur}
C {lab_pin.sym} 1160 2970 0 0 {name=l574 lab=vss}
C {wcap.sym} 1280 2940 0 0 {name=Cw49 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 1280 2910 0 0 {name=l575 lab=x0}
C {lab_pin.sym} 1280 2970 0 0 {name=l576 lab=vss}
C {wcap.sym} 1400 2940 0 0 {name=Cw50 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 1400 2910 0 0 {name=l577 lab=x1}
C {lab_pin.sym} 1400 2970 0 0 {name=l578 lab=vss}
C {wcap.sym} 1520 2940 0 0 {name=Cw51 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 1520 2910 0 0 {name=l579 lab=x2}
C {lab_pin.sym} 1520 2970 0 0 {name=l580 lab=vss}
C {wcap.sym} 1640 2940 0 0 {name=Cw52 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 1640 2910 0 0 {name=l581 lab=x3}
C {lab_pin.sym} 1640 2970 0 0 {name=l582 lab=vss}
