v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {nfet.sym} 0 0 0 0 {name=Nref0 model=nmos_rvt l=20n nfin=13}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=iref}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=iref}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=ref_1}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {13 fins against 2 a unit, 20 ua to 3.08 ua} 30 35 0 0 0.12 0.12 {}
C {nfet.sym} 400 0 0 0 {name=Nref1 model=nmos_rvt l=20n nfin=13}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=ref_1}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=iref}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=ref_2}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
T {eight in series for unit matching} 430 35 0 0 0.12 0.12 {}
C {nfet.sym} 800 0 0 0 {name=Nref2 model=nmos_rvt l=20n nfin=13}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=ref_2}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=iref}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=ref_3}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vss}
T {eight in series for unit matching} 830 35 0 0 0.12 0.12 {}
C {nfet.sym} 1200 0 0 0 {name=Nref3 model=nmos_rvt l=20n nfin=13}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=ref_3}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=iref}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=ref_4}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vss}
T {eight in series for unit matching} 1230 35 0 0 0.12 0.12 {}
C {nfet.sym} 1600 0 0 0 {name=Nref4 model=nmos_rvt l=20n nfin=13}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=ref_4}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=iref}
C {lab_pin.sym} 1620 30 0 0 {name=l19 lab=ref_5}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=vss}
T {eight in series for unit matching} 1630 35 0 0 0.12 0.12 {}
C {nfet.sym} 2000 0 0 0 {name=Nref5 model=nmos_rvt l=20n nfin=13}
C {lab_pin.sym} 2020 -30 0 0 {name=l21 lab=ref_5}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=iref}
C {lab_pin.sym} 2020 30 0 0 {name=l23 lab=ref_6}
C {lab_pin.sym} 2020 0 0 0 {name=l24 lab=vss}
T {eight in series for unit matching} 2030 35 0 0 0.12 0.12 {}
C {nfet.sym} 0 200 0 0 {name=Nref6 model=nmos_rvt l=20n nfin=13}
C {lab_pin.sym} 20 170 0 0 {name=l25 lab=ref_6}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=iref}
C {lab_pin.sym} 20 230 0 0 {name=l27 lab=ref_7}
C {lab_pin.sym} 20 200 0 0 {name=l28 lab=vss}
T {eight in series for unit matching} 30 235 0 0 0.12 0.12 {}
C {nfet.sym} 400 200 0 0 {name=Nref7 model=nmos_rvt l=20n nfin=13}
C {lab_pin.sym} 420 170 0 0 {name=l29 lab=ref_7}
C {lab_pin.sym} 380 200 0 0 {name=l30 lab=iref}
C {lab_pin.sym} 420 230 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 420 200 0 0 {name=l32 lab=vss}
T {eight in series for unit matching} 430 235 0 0 0.12 0.12 {}
C {nfet.sym} 800 200 0 0 {name=Nbasesw model=nmos_lvt l=20n nfin=64}
C {lab_pin.sym} 820 170 0 0 {name=l33 lab=isum}
C {lab_pin.sym} 780 200 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 820 230 0 0 {name=l35 lab=base_top}
C {lab_pin.sym} 820 200 0 0 {name=l36 lab=vss}
T {64 fins, same drop as the bit switches} 830 235 0 0 0.12 0.12 {}
C {nfet.sym} 1200 200 0 0 {name=Nbase0 model=nmos_rvt l=20n nfin=230}
C {lab_pin.sym} 1220 170 0 0 {name=l37 lab=base_top}
C {lab_pin.sym} 1180 200 0 0 {name=l38 lab=iref}
C {lab_pin.sym} 1220 230 0 0 {name=l39 lab=base_1}
C {lab_pin.sym} 1220 200 0 0 {name=l40 lab=vss}
T {115 units set the lowest band} 1230 235 0 0 0.12 0.12 {}
C {nfet.sym} 1600 200 0 0 {name=Nbase1 model=nmos_rvt l=20n nfin=230}
C {lab_pin.sym} 1620 170 0 0 {name=l41 lab=base_1}
C {lab_pin.sym} 1580 200 0 0 {name=l42 lab=iref}
C {lab_pin.sym} 1620 230 0 0 {name=l43 lab=base_2}
C {lab_pin.sym} 1620 200 0 0 {name=l44 lab=vss}
T {eight in series for unit matching} 1630 235 0 0 0.12 0.12 {}
C {nfet.sym} 2000 200 0 0 {name=Nbase2 model=nmos_rvt l=20n nfin=230}
C {lab_pin.sym} 2020 170 0 0 {name=l45 lab=base_2}
C {lab_pin.sym} 1980 200 0 0 {name=l46 lab=iref}
C {lab_pin.sym} 2020 230 0 0 {name=l47 lab=base_3}
C {lab_pin.sym} 2020 200 0 0 {name=l48 lab=vss}
T {eight in series for unit matching} 2030 235 0 0 0.12 0.12 {}
C {nfet.sym} 0 400 0 0 {name=Nbase3 model=nmos_rvt l=20n nfin=230}
C {lab_pin.sym} 20 370 0 0 {name=l49 lab=base_3}
C {lab_pin.sym} -20 400 0 0 {name=l50 lab=iref}
C {lab_pin.sym} 20 430 0 0 {name=l51 lab=base_4}
C {lab_pin.sym} 20 400 0 0 {name=l52 lab=vss}
T {eight in series for unit matching} 30 435 0 0 0.12 0.12 {}
C {nfet.sym} 400 400 0 0 {name=Nbase4 model=nmos_rvt l=20n nfin=230}
C {lab_pin.sym} 420 370 0 0 {name=l53 lab=base_4}
C {lab_pin.sym} 380 400 0 0 {name=l54 lab=iref}
C {lab_pin.sym} 420 430 0 0 {name=l55 lab=base_5}
C {lab_pin.sym} 420 400 0 0 {name=l56 lab=vss}
T {eight in series for unit matching} 430 435 0 0 0.12 0.12 {}
C {nfet.sym} 800 400 0 0 {name=Nbase5 model=nmos_rvt l=20n nfin=230}
C {lab_pin.sym} 820 370 0 0 {name=l57 lab=base_5}
C {lab_pin.sym} 780 400 0 0 {name=l58 lab=iref}
C {lab_pin.sym} 820 430 0 0 {name=l59 lab=base_6}
C {lab_pin.sym} 820 400 0 0 {name=l60 lab=vss}
T {eight in series for unit matching} 830 435 0 0 0.12 0.12 {}
C {nfet.sym} 1200 400 0 0 {name=Nbase6 model=nmos_rvt l=20n nfin=230}
C {lab_pin.sym} 1220 370 0 0 {name=l61 lab=base_6}
C {lab_pin.sym} 1180 400 0 0 {name=l62 lab=iref}
C {lab_pin.sym} 1220 430 0 0 {name=l63 lab=base_7}
C {lab_pin.sym} 1220 400 0 0 {name=l64 lab=vss}
T {eight in series for unit matching} 1230 435 0 0 0.12 0.12 {}
C {nfet.sym} 1600 400 0 0 {name=Nbase7 model=nmos_rvt l=20n nfin=230}
C {lab_pin.sym} 1620 370 0 0 {name=l65 lab=base_7}
C {lab_pin.sym} 1580 400 0 0 {name=l66 lab=iref}
C {lab_pin.sym} 1620 430 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1620 400 0 0 {name=l68 lab=vss}
T {eight in series for unit matching} 1630 435 0 0 0.12 0.12 {}
C {nfet.sym} 2000 400 0 0 {name=Nsw0 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2020 370 0 0 {name=l69 lab=isum}
C {lab_pin.sym} 1980 400 0 0 {name=l70 lab=b0}
C {lab_pin.sym} 2020 430 0 0 {name=l71 lab=bit0_top}
C {lab_pin.sym} 2020 400 0 0 {name=l72 lab=vss}
T {half a fin a unit, drop under 20 mv} 2030 435 0 0 0.12 0.12 {}
C {nfet.sym} 0 600 0 0 {name=Nbit0s0 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 570 0 0 {name=l73 lab=bit0_top}
C {lab_pin.sym} -20 600 0 0 {name=l74 lab=iref}
C {lab_pin.sym} 20 630 0 0 {name=l75 lab=bit0s_1}
C {lab_pin.sym} 20 600 0 0 {name=l76 lab=vss}
T {1 units of 2 fins} 30 635 0 0 0.12 0.12 {}
C {nfet.sym} 400 600 0 0 {name=Nbit0s1 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 420 570 0 0 {name=l77 lab=bit0s_1}
C {lab_pin.sym} 380 600 0 0 {name=l78 lab=iref}
C {lab_pin.sym} 420 630 0 0 {name=l79 lab=bit0s_2}
C {lab_pin.sym} 420 600 0 0 {name=l80 lab=vss}
T {eight in series for unit matching} 430 635 0 0 0.12 0.12 {}
C {nfet.sym} 800 600 0 0 {name=Nbit0s2 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 820 570 0 0 {name=l81 lab=bit0s_2}
C {lab_pin.sym} 780 600 0 0 {name=l82 lab=iref}
C {lab_pin.sym} 820 630 0 0 {name=l83 lab=bit0s_3}
C {lab_pin.sym} 820 600 0 0 {name=l84 lab=vss}
T {eight in series for unit matching} 830 635 0 0 0.12 0.12 {}
C {nfet.sym} 1200 600 0 0 {name=Nbit0s3 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1220 570 0 0 {name=l85 lab=bit0s_3}
C {lab_pin.sym} 1180 600 0 0 {name=l86 lab=iref}
C {lab_pin.sym} 1220 630 0 0 {name=l87 lab=bit0s_4}
C {lab_pin.sym} 1220 600 0 0 {name=l88 lab=vss}
T {eight in series for unit matching} 1230 635 0 0 0.12 0.12 {}
C {nfet.sym} 1600 600 0 0 {name=Nbit0s4 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1620 570 0 0 {name=l89 lab=bit0s_4}
C {lab_pin.sym} 1580 600 0 0 {name=l90 lab=iref}
C {lab_pin.sym} 1620 630 0 0 {name=l91 lab=bit0s_5}
C {lab_pin.sym} 1620 600 0 0 {name=l92 lab=vss}
T {eight in series for unit matching} 1630 635 0 0 0.12 0.12 {}
C {nfet.sym} 2000 600 0 0 {name=Nbit0s5 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 2020 570 0 0 {name=l93 lab=bit0s_5}
C {lab_pin.sym} 1980 600 0 0 {name=l94 lab=iref}
C {lab_pin.sym} 2020 630 0 0 {name=l95 lab=bit0s_6}
C {lab_pin.sym} 2020 600 0 0 {name=l96 lab=vss}
T {eight in series for unit matching} 2030 635 0 0 0.12 0.12 {}
C {nfet.sym} 0 800 0 0 {name=Nbit0s6 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 770 0 0 {name=l97 lab=bit0s_6}
C {lab_pin.sym} -20 800 0 0 {name=l98 lab=iref}
C {lab_pin.sym} 20 830 0 0 {name=l99 lab=bit0s_7}
C {lab_pin.sym} 20 800 0 0 {name=l100 lab=vss}
T {eight in series for unit matching} 30 835 0 0 0.12 0.12 {}
C {nfet.sym} 400 800 0 0 {name=Nbit0s7 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 420 770 0 0 {name=l101 lab=bit0s_7}
C {lab_pin.sym} 380 800 0 0 {name=l102 lab=iref}
C {lab_pin.sym} 420 830 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 420 800 0 0 {name=l104 lab=vss}
T {eight in series for unit matching} 430 835 0 0 0.12 0.12 {}
C {nfet.sym} 800 800 0 0 {name=Nsw1 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 820 770 0 0 {name=l105 lab=isum}
C {lab_pin.sym} 780 800 0 0 {name=l106 lab=b1}
C {lab_pin.sym} 820 830 0 0 {name=l107 lab=bit1_top}
C {lab_pin.sym} 820 800 0 0 {name=l108 lab=vss}
T {half a fin a unit, drop under 20 mv} 830 835 0 0 0.12 0.12 {}
C {nfet.sym} 1200 800 0 0 {name=Nbit1s0 model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 1220 770 0 0 {name=l109 lab=bit1_top}
C {lab_pin.sym} 1180 800 0 0 {name=l110 lab=iref}
C {lab_pin.sym} 1220 830 0 0 {name=l111 lab=bit1s_1}
C {lab_pin.sym} 1220 800 0 0 {name=l112 lab=vss}
T {2 units of 2 fins} 1230 835 0 0 0.12 0.12 {}
C {nfet.sym} 1600 800 0 0 {name=Nbit1s1 model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 1620 770 0 0 {name=l113 lab=bit1s_1}
C {lab_pin.sym} 1580 800 0 0 {name=l114 lab=iref}
C {lab_pin.sym} 1620 830 0 0 {name=l115 lab=bit1s_2}
C {lab_pin.sym} 1620 800 0 0 {name=l116 lab=vss}
T {eight in series for unit matching} 1630 835 0 0 0.12 0.12 {}
C {nfet.sym} 2000 800 0 0 {name=Nbit1s2 model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 2020 770 0 0 {name=l117 lab=bit1s_2}
C {lab_pin.sym} 1980 800 0 0 {name=l118 lab=iref}
C {lab_pin.sym} 2020 830 0 0 {name=l119 lab=bit1s_3}
C {lab_pin.sym} 2020 800 0 0 {name=l120 lab=vss}
T {eight in series for unit matching} 2030 835 0 0 0.12 0.12 {}
C {nfet.sym} 0 1000 0 0 {name=Nbit1s3 model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 20 970 0 0 {name=l121 lab=bit1s_3}
C {lab_pin.sym} -20 1000 0 0 {name=l122 lab=iref}
C {lab_pin.sym} 20 1030 0 0 {name=l123 lab=bit1s_4}
C {lab_pin.sym} 20 1000 0 0 {name=l124 lab=vss}
T {eight in series for unit matching} 30 1035 0 0 0.12 0.12 {}
C {nfet.sym} 400 1000 0 0 {name=Nbit1s4 model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 420 970 0 0 {name=l125 lab=bit1s_4}
C {lab_pin.sym} 380 1000 0 0 {name=l126 lab=iref}
C {lab_pin.sym} 420 1030 0 0 {name=l127 lab=bit1s_5}
C {lab_pin.sym} 420 1000 0 0 {name=l128 lab=vss}
T {eight in series for unit matching} 430 1035 0 0 0.12 0.12 {}
C {nfet.sym} 800 1000 0 0 {name=Nbit1s5 model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 820 970 0 0 {name=l129 lab=bit1s_5}
C {lab_pin.sym} 780 1000 0 0 {name=l130 lab=iref}
C {lab_pin.sym} 820 1030 0 0 {name=l131 lab=bit1s_6}
C {lab_pin.sym} 820 1000 0 0 {name=l132 lab=vss}
T {eight in series for unit matching} 830 1035 0 0 0.12 0.12 {}
C {nfet.sym} 1200 1000 0 0 {name=Nbit1s6 model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 1220 970 0 0 {name=l133 lab=bit1s_6}
C {lab_pin.sym} 1180 1000 0 0 {name=l134 lab=iref}
C {lab_pin.sym} 1220 1030 0 0 {name=l135 lab=bit1s_7}
C {lab_pin.sym} 1220 1000 0 0 {name=l136 lab=vss}
T {eight in series for unit matching} 1230 1035 0 0 0.12 0.12 {}
C {nfet.sym} 1600 1000 0 0 {name=Nbit1s7 model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 1620 970 0 0 {name=l137 lab=bit1s_7}
C {lab_pin.sym} 1580 1000 0 0 {name=l138 lab=iref}
C {lab_pin.sym} 1620 1030 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 1620 1000 0 0 {name=l140 lab=vss}
T {eight in series for unit matching} 1630 1035 0 0 0.12 0.12 {}
C {nfet.sym} 2000 1000 0 0 {name=Nsw2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2020 970 0 0 {name=l141 lab=isum}
C {lab_pin.sym} 1980 1000 0 0 {name=l142 lab=b2}
C {lab_pin.sym} 2020 1030 0 0 {name=l143 lab=bit2_top}
C {lab_pin.sym} 2020 1000 0 0 {name=l144 lab=vss}
T {half a fin a unit, drop under 20 mv} 2030 1035 0 0 0.12 0.12 {}
C {nfet.sym} 0 1200 0 0 {name=Nbit2s0 model=nmos_rvt l=20n nfin=8}
C {lab_pin.sym} 20 1170 0 0 {name=l145 lab=bit2_top}
C {lab_pin.sym} -20 1200 0 0 {name=l146 lab=iref}
C {lab_pin.sym} 20 1230 0 0 {name=l147 lab=bit2s_1}
C {lab_pin.sym} 20 1200 0 0 {name=l148 lab=vss}
T {4 units of 2 fins} 30 1235 0 0 0.12 0.12 {}
C {nfet.sym} 400 1200 0 0 {name=Nbit2s1 model=nmos_rvt l=20n nfin=8}
C {lab_pin.sym} 420 1170 0 0 {name=l149 lab=bit2s_1}
C {lab_pin.sym} 380 1200 0 0 {name=l150 lab=iref}
C {lab_pin.sym} 420 1230 0 0 {name=l151 lab=bit2s_2}
C {lab_pin.sym} 420 1200 0 0 {name=l152 lab=vss}
T {eight in series for unit matching} 430 1235 0 0 0.12 0.12 {}
C {nfet.sym} 800 1200 0 0 {name=Nbit2s2 model=nmos_rvt l=20n nfin=8}
C {lab_pin.sym} 820 1170 0 0 {name=l153 lab=bit2s_2}
C {lab_pin.sym} 780 1200 0 0 {name=l154 lab=iref}
C {lab_pin.sym} 820 1230 0 0 {name=l155 lab=bit2s_3}
C {lab_pin.sym} 820 1200 0 0 {name=l156 lab=vss}
T {eight in series for unit matching} 830 1235 0 0 0.12 0.12 {}
C {nfet.sym} 1200 1200 0 0 {name=Nbit2s3 model=nmos_rvt l=20n nfin=8}
C {lab_pin.sym} 1220 1170 0 0 {name=l157 lab=bit2s_3}
C {lab_pin.sym} 1180 1200 0 0 {name=l158 lab=iref}
C {lab_pin.sym} 1220 1230 0 0 {name=l159 lab=bit2s_4}
C {lab_pin.sym} 1220 1200 0 0 {name=l160 lab=vss}
T {eight in series for unit matching} 1230 1235 0 0 0.12 0.12 {}
C {nfet.sym} 1600 1200 0 0 {name=Nbit2s4 model=nmos_rvt l=20n nfin=8}
C {lab_pin.sym} 1620 1170 0 0 {name=l161 lab=bit2s_4}
C {lab_pin.sym} 1580 1200 0 0 {name=l162 lab=iref}
C {lab_pin.sym} 1620 1230 0 0 {name=l163 lab=bit2s_5}
C {lab_pin.sym} 1620 1200 0 0 {name=l164 lab=vss}
T {eight in series for unit matching} 1630 1235 0 0 0.12 0.12 {}
C {nfet.sym} 2000 1200 0 0 {name=Nbit2s5 model=nmos_rvt l=20n nfin=8}
C {lab_pin.sym} 2020 1170 0 0 {name=l165 lab=bit2s_5}
C {lab_pin.sym} 1980 1200 0 0 {name=l166 lab=iref}
C {lab_pin.sym} 2020 1230 0 0 {name=l167 lab=bit2s_6}
C {lab_pin.sym} 2020 1200 0 0 {name=l168 lab=vss}
T {eight in series for unit matching} 2030 1235 0 0 0.12 0.12 {}
C {nfet.sym} 0 1400 0 0 {name=Nbit2s6 model=nmos_rvt l=20n nfin=8}
C {lab_pin.sym} 20 1370 0 0 {name=l169 lab=bit2s_6}
C {lab_pin.sym} -20 1400 0 0 {name=l170 lab=iref}
C {lab_pin.sym} 20 1430 0 0 {name=l171 lab=bit2s_7}
C {lab_pin.sym} 20 1400 0 0 {name=l172 lab=vss}
T {eight in series for unit matching} 30 1435 0 0 0.12 0.12 {}
C {nfet.sym} 400 1400 0 0 {name=Nbit2s7 model=nmos_rvt l=20n nfin=8}
C {lab_pin.sym} 420 1370 0 0 {name=l173 lab=bit2s_7}
C {lab_pin.sym} 380 1400 0 0 {name=l174 lab=iref}
C {lab_pin.sym} 420 1430 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 420 1400 0 0 {name=l176 lab=vss}
T {eight in series for unit matching} 430 1435 0 0 0.12 0.12 {}
C {nfet.sym} 800 1400 0 0 {name=Nsw3 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 820 1370 0 0 {name=l177 lab=isum}
C {lab_pin.sym} 780 1400 0 0 {name=l178 lab=b3}
C {lab_pin.sym} 820 1430 0 0 {name=l179 lab=bit3_top}
C {lab_pin.sym} 820 1400 0 0 {name=l180 lab=vss}
T {half a fin a unit, drop under 20 mv} 830 1435 0 0 0.12 0.12 {}
C {nfet.sym} 1200 1400 0 0 {name=Nbit3s0 model=nmos_rvt l=20n nfin=16}
C {lab_pin.sym} 1220 1370 0 0 {name=l181 lab=bit3_top}
C {lab_pin.sym} 1180 1400 0 0 {name=l182 lab=iref}
C {lab_pin.sym} 1220 1430 0 0 {name=l183 lab=bit3s_1}
C {lab_pin.sym} 1220 1400 0 0 {name=l184 lab=vss}
T {8 units of 2 fins} 1230 1435 0 0 0.12 0.12 {}
C {nfet.sym} 1600 1400 0 0 {name=Nbit3s1 model=nmos_rvt l=20n nfin=16}
C {lab_pin.sym} 1620 1370 0 0 {name=l185 lab=bit3s_1}
C {lab_pin.sym} 1580 1400 0 0 {name=l186 lab=iref}
C {lab_pin.sym} 1620 1430 0 0 {name=l187 lab=bit3s_2}
C {lab_pin.sym} 1620 1400 0 0 {name=l188 lab=vss}
T {eight in series for unit matching} 1630 1435 0 0 0.12 0.12 {}
C {nfet.sym} 2000 1400 0 0 {name=Nbit3s2 model=nmos_rvt l=20n nfin=16}
C {lab_pin.sym} 2020 1370 0 0 {name=l189 lab=bit3s_2}
C {lab_pin.sym} 1980 1400 0 0 {name=l190 lab=iref}
C {lab_pin.sym} 2020 1430 0 0 {name=l191 lab=bit3s_3}
C {lab_pin.sym} 2020 1400 0 0 {name=l192 lab=vss}
T {eight in series for unit matching} 2030 1435 0 0 0.12 0.12 {}
C {nfet.sym} 0 1600 0 0 {name=Nbit3s3 model=nmos_rvt l=20n nfin=16}
C {lab_pin.sym} 20 1570 0 0 {name=l193 lab=bit3s_3}
C {lab_pin.sym} -20 1600 0 0 {name=l194 lab=iref}
C {lab_pin.sym} 20 1630 0 0 {name=l195 lab=bit3s_4}
C {lab_pin.sym} 20 1600 0 0 {name=l196 lab=vss}
T {eight in series for unit matching} 30 1635 0 0 0.12 0.12 {}
C {nfet.sym} 400 1600 0 0 {name=Nbit3s4 model=nmos_rvt l=20n nfin=16}
C {lab_pin.sym} 420 1570 0 0 {name=l197 lab=bit3s_4}
C {lab_pin.sym} 380 1600 0 0 {name=l198 lab=iref}
C {lab_pin.sym} 420 1630 0 0 {name=l199 lab=bit3s_5}
C {lab_pin.sym} 420 1600 0 0 {name=l200 lab=vss}
T {eight in series for unit matching} 430 1635 0 0 0.12 0.12 {}
C {nfet.sym} 800 1600 0 0 {name=Nbit3s5 model=nmos_rvt l=20n nfin=16}
C {lab_pin.sym} 820 1570 0 0 {name=l201 lab=bit3s_5}
C {lab_pin.sym} 780 1600 0 0 {name=l202 lab=iref}
C {lab_pin.sym} 820 1630 0 0 {name=l203 lab=bit3s_6}
C {lab_pin.sym} 820 1600 0 0 {name=l204 lab=vss}
T {eight in series for unit matching} 830 1635 0 0 0.12 0.12 {}
C {nfet.sym} 1200 1600 0 0 {name=Nbit3s6 model=nmos_rvt l=20n nfin=16}
C {lab_pin.sym} 1220 1570 0 0 {name=l205 lab=bit3s_6}
C {lab_pin.sym} 1180 1600 0 0 {name=l206 lab=iref}
C {lab_pin.sym} 1220 1630 0 0 {name=l207 lab=bit3s_7}
C {lab_pin.sym} 1220 1600 0 0 {name=l208 lab=vss}
T {eight in series for unit matching} 1230 1635 0 0 0.12 0.12 {}
C {nfet.sym} 1600 1600 0 0 {name=Nbit3s7 model=nmos_rvt l=20n nfin=16}
C {lab_pin.sym} 1620 1570 0 0 {name=l209 lab=bit3s_7}
C {lab_pin.sym} 1580 1600 0 0 {name=l210 lab=iref}
C {lab_pin.sym} 1620 1630 0 0 {name=l211 lab=vss}
C {lab_pin.sym} 1620 1600 0 0 {name=l212 lab=vss}
T {eight in series for unit matching} 1630 1635 0 0 0.12 0.12 {}
C {nfet.sym} 2000 1600 0 0 {name=Nsw4 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 2020 1570 0 0 {name=l213 lab=isum}
C {lab_pin.sym} 1980 1600 0 0 {name=l214 lab=b4}
C {lab_pin.sym} 2020 1630 0 0 {name=l215 lab=bit4_top}
C {lab_pin.sym} 2020 1600 0 0 {name=l216 lab=vss}
T {half a fin a unit, drop under 20 mv} 2030 1635 0 0 0.12 0.12 {}
C {nfet.sym} 0 1800 0 0 {name=Nbit4s0 model=nmos_rvt l=20n nfin=32}
C {lab_pin.sym} 20 1770 0 0 {name=l217 lab=bit4_top}
C {lab_pin.sym} -20 1800 0 0 {name=l218 lab=iref}
C {lab_pin.sym} 20 1830 0 0 {name=l219 lab=bit4s_1}
C {lab_pin.sym} 20 1800 0 0 {name=l220 lab=vss}
T {16 units of 2 fins} 30 1835 0 0 0.12 0.12 {}
C {nfet.sym} 400 1800 0 0 {name=Nbit4s1 model=nmos_rvt l=20n nfin=32}
C {lab_pin.sym} 420 1770 0 0 {name=l221 lab=bit4s_1}
C {lab_pin.sym} 380 1800 0 0 {name=l222 lab=iref}
C {lab_pin.sym} 420 1830 0 0 {name=l223 lab=bit4s_2}
C {lab_pin.sym} 420 1800 0 0 {name=l224 lab=vss}
T {eight in series for unit matching} 430 1835 0 0 0.12 0.12 {}
C {nfet.sym} 800 1800 0 0 {name=Nbit4s2 model=nmos_rvt l=20n nfin=32}
C {lab_pin.sym} 820 1770 0 0 {name=l225 lab=bit4s_2}
C {lab_pin.sym} 780 1800 0 0 {name=l226 lab=iref}
C {lab_pin.sym} 820 1830 0 0 {name=l227 lab=bit4s_3}
C {lab_pin.sym} 820 1800 0 0 {name=l228 lab=vss}
T {eight in series for unit matching} 830 1835 0 0 0.12 0.12 {}
C {nfet.sym} 1200 1800 0 0 {name=Nbit4s3 model=nmos_rvt l=20n nfin=32}
C {lab_pin.sym} 1220 1770 0 0 {name=l229 lab=bit4s_3}
C {lab_pin.sym} 1180 1800 0 0 {name=l230 lab=iref}
C {lab_pin.sym} 1220 1830 0 0 {name=l231 lab=bit4s_4}
C {lab_pin.sym} 1220 1800 0 0 {name=l232 lab=vss}
T {eight in series for unit matching} 1230 1835 0 0 0.12 0.12 {}
C {nfet.sym} 1600 1800 0 0 {name=Nbit4s4 model=nmos_rvt l=20n nfin=32}
C {lab_pin.sym} 1620 1770 0 0 {name=l233 lab=bit4s_4}
C {lab_pin.sym} 1580 1800 0 0 {name=l234 lab=iref}
C {lab_pin.sym} 1620 1830 0 0 {name=l235 lab=bit4s_5}
C {lab_pin.sym} 1620 1800 0 0 {name=l236 lab=vss}
T {eight in series for unit matching} 1630 1835 0 0 0.12 0.12 {}
C {nfet.sym} 2000 1800 0 0 {name=Nbit4s5 model=nmos_rvt l=20n nfin=32}
C {lab_pin.sym} 2020 1770 0 0 {name=l237 lab=bit4s_5}
C {lab_pin.sym} 1980 1800 0 0 {name=l238 lab=iref}
C {lab_pin.sym} 2020 1830 0 0 {name=l239 lab=bit4s_6}
C {lab_pin.sym} 2020 1800 0 0 {name=l240 lab=vss}
T {eight in series for unit matching} 2030 1835 0 0 0.12 0.12 {}
C {nfet.sym} 0 2000 0 0 {name=Nbit4s6 model=nmos_rvt l=20n nfin=32}
C {lab_pin.sym} 20 1970 0 0 {name=l241 lab=bit4s_6}
C {lab_pin.sym} -20 2000 0 0 {name=l242 lab=iref}
C {lab_pin.sym} 20 2030 0 0 {name=l243 lab=bit4s_7}
C {lab_pin.sym} 20 2000 0 0 {name=l244 lab=vss}
T {eight in series for unit matching} 30 2035 0 0 0.12 0.12 {}
C {nfet.sym} 400 2000 0 0 {name=Nbit4s7 model=nmos_rvt l=20n nfin=32}
C {lab_pin.sym} 420 1970 0 0 {name=l245 lab=bit4s_7}
C {lab_pin.sym} 380 2000 0 0 {name=l246 lab=iref}
C {lab_pin.sym} 420 2030 0 0 {name=l247 lab=vss}
C {lab_pin.sym} 420 2000 0 0 {name=l248 lab=vss}
T {eight in series for unit matching} 430 2035 0 0 0.12 0.12 {}
C {nfet.sym} 800 2000 0 0 {name=Nsw5 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 820 1970 0 0 {name=l249 lab=isum}
C {lab_pin.sym} 780 2000 0 0 {name=l250 lab=b5}
C {lab_pin.sym} 820 2030 0 0 {name=l251 lab=bit5_top}
C {lab_pin.sym} 820 2000 0 0 {name=l252 lab=vss}
T {half a fin a unit, drop under 20 mv} 830 2035 0 0 0.12 0.12 {}
C {nfet.sym} 1200 2000 0 0 {name=Nbit5s0 model=nmos_rvt l=20n nfin=64}
C {lab_pin.sym} 1220 1970 0 0 {name=l253 lab=bit5_top}
C {lab_pin.sym} 1180 2000 0 0 {name=l254 lab=iref}
C {lab_pin.sym} 1220 2030 0 0 {name=l255 lab=bit5s_1}
C {lab_pin.sym} 1220 2000 0 0 {name=l256 lab=vss}
T {32 units of 2 fins} 1230 2035 0 0 0.12 0.12 {}
C {nfet.sym} 1600 2000 0 0 {name=Nbit5s1 model=nmos_rvt l=20n nfin=64}
C {lab_pin.sym} 1620 1970 0 0 {name=l257 lab=bit5s_1}
C {lab_pin.sym} 1580 2000 0 0 {name=l258 lab=iref}
C {lab_pin.sym} 1620 2030 0 0 {name=l259 lab=bit5s_2}
C {lab_pin.sym} 1620 2000 0 0 {name=l260 lab=vss}
T {eight in series for unit matching} 1630 2035 0 0 0.12 0.12 {}
C {nfet.sym} 2000 2000 0 0 {name=Nbit5s2 model=nmos_rvt l=20n nfin=64}
C {lab_pin.sym} 2020 1970 0 0 {name=l261 lab=bit5s_2}
C {lab_pin.sym} 1980 2000 0 0 {name=l262 lab=iref}
C {lab_pin.sym} 2020 2030 0 0 {name=l263 lab=bit5s_3}
C {lab_pin.sym} 2020 2000 0 0 {name=l264 lab=vss}
T {eight in series for unit matching} 2030 2035 0 0 0.12 0.12 {}
C {nfet.sym} 0 2200 0 0 {name=Nbit5s3 model=nmos_rvt l=20n nfin=64}
C {lab_pin.sym} 20 2170 0 0 {name=l265 lab=bit5s_3}
C {lab_pin.sym} -20 2200 0 0 {name=l266 lab=iref}
C {lab_pin.sym} 20 2230 0 0 {name=l267 lab=bit5s_4}
C {lab_pin.sym} 20 2200 0 0 {name=l268 lab=vss}
T {eight in series for unit matching} 30 2235 0 0 0.12 0.12 {}
C {nfet.sym} 400 2200 0 0 {name=Nbit5s4 model=nmos_rvt l=20n nfin=64}
C {lab_pin.sym} 420 2170 0 0 {name=l269 lab=bit5s_4}
C {lab_pin.sym} 380 2200 0 0 {name=l270 lab=iref}
C {lab_pin.sym} 420 2230 0 0 {name=l271 lab=bit5s_5}
C {lab_pin.sym} 420 2200 0 0 {name=l272 lab=vss}
T {eight in series for unit matching} 430 2235 0 0 0.12 0.12 {}
C {nfet.sym} 800 2200 0 0 {name=Nbit5s5 model=nmos_rvt l=20n nfin=64}
C {lab_pin.sym} 820 2170 0 0 {name=l273 lab=bit5s_5}
C {lab_pin.sym} 780 2200 0 0 {name=l274 lab=iref}
C {lab_pin.sym} 820 2230 0 0 {name=l275 lab=bit5s_6}
C {lab_pin.sym} 820 2200 0 0 {name=l276 lab=vss}
T {eight in series for unit matching} 830 2235 0 0 0.12 0.12 {}
C {nfet.sym} 1200 2200 0 0 {name=Nbit5s6 model=nmos_rvt l=20n nfin=64}
C {lab_pin.sym} 1220 2170 0 0 {name=l277 lab=bit5s_6}
C {lab_pin.sym} 1180 2200 0 0 {name=l278 lab=iref}
C {lab_pin.sym} 1220 2230 0 0 {name=l279 lab=bit5s_7}
C {lab_pin.sym} 1220 2200 0 0 {name=l280 lab=vss}
T {eight in series for unit matching} 1230 2235 0 0 0.12 0.12 {}
C {nfet.sym} 1600 2200 0 0 {name=Nbit5s7 model=nmos_rvt l=20n nfin=64}
C {lab_pin.sym} 1620 2170 0 0 {name=l281 lab=bit5s_7}
C {lab_pin.sym} 1580 2200 0 0 {name=l282 lab=iref}
C {lab_pin.sym} 1620 2230 0 0 {name=l283 lab=vss}
C {lab_pin.sym} 1620 2200 0 0 {name=l284 lab=vss}
T {eight in series for unit matching} 1630 2235 0 0 0.12 0.12 {}
C {nfet.sym} 2000 2200 0 0 {name=Nsw6 model=nmos_lvt l=20n nfin=32}
C {lab_pin.sym} 2020 2170 0 0 {name=l285 lab=isum}
C {lab_pin.sym} 1980 2200 0 0 {name=l286 lab=b6}
C {lab_pin.sym} 2020 2230 0 0 {name=l287 lab=bit6_top}
C {lab_pin.sym} 2020 2200 0 0 {name=l288 lab=vss}
T {half a fin a unit, drop under 20 mv} 2030 2235 0 0 0.12 0.12 {}
C {nfet.sym} 0 2400 0 0 {name=Nbit6s0 model=nmos_rvt l=20n nfin=128}
C {lab_pin.sym} 20 2370 0 0 {name=l289 lab=bit6_top}
C {lab_pin.sym} -20 2400 0 0 {name=l290 lab=iref}
C {lab_pin.sym} 20 2430 0 0 {name=l291 lab=bit6s_1}
C {lab_pin.sym} 20 2400 0 0 {name=l292 lab=vss}
T {64 units of 2 fins} 30 2435 0 0 0.12 0.12 {}
C {nfet.sym} 400 2400 0 0 {name=Nbit6s1 model=nmos_rvt l=20n nfin=128}
C {lab_pin.sym} 420 2370 0 0 {name=l293 lab=bit6s_1}
C {lab_pin.sym} 380 2400 0 0 {name=l294 lab=iref}
C {lab_pin.sym} 420 2430 0 0 {name=l295 lab=bit6s_2}
C {lab_pin.sym} 420 2400 0 0 {name=l296 lab=vss}
T {eight in series for unit matching} 430 2435 0 0 0.12 0.12 {}
C {nfet.sym} 800 2400 0 0 {name=Nbit6s2 model=nmos_rvt l=20n nfin=128}
C {lab_pin.sym} 820 2370 0 0 {name=l297 lab=bit6s_2}
C {lab_pin.sym} 780 2400 0 0 {name=l298 lab=iref}
C {lab_pin.sym} 820 2430 0 0 {name=l299 lab=bit6s_3}
C {lab_pin.sym} 820 2400 0 0 {name=l300 lab=vss}
T {eight in series for unit matching} 830 2435 0 0 0.12 0.12 {}
C {nfet.sym} 1200 2400 0 0 {name=Nbit6s3 model=nmos_rvt l=20n nfin=128}
C {lab_pin.sym} 1220 2370 0 0 {name=l301 lab=bit6s_3}
C {lab_pin.sym} 1180 2400 0 0 {name=l302 lab=iref}
C {lab_pin.sym} 1220 2430 0 0 {name=l303 lab=bit6s_4}
C {lab_pin.sym} 1220 2400 0 0 {name=l304 lab=vss}
T {eight in series for unit matching} 1230 2435 0 0 0.12 0.12 {}
C {nfet.sym} 1600 2400 0 0 {name=Nbit6s4 model=nmos_rvt l=20n nfin=128}
C {lab_pin.sym} 1620 2370 0 0 {name=l305 lab=bit6s_4}
C {lab_pin.sym} 1580 2400 0 0 {name=l306 lab=iref}
C {lab_pin.sym} 1620 2430 0 0 {name=l307 lab=bit6s_5}
C {lab_pin.sym} 1620 2400 0 0 {name=l308 lab=vss}
T {eight in series for unit matching} 1630 2435 0 0 0.12 0.12 {}
C {nfet.sym} 2000 2400 0 0 {name=Nbit6s5 model=nmos_rvt l=20n nfin=128}
C {lab_pin.sym} 2020 2370 0 0 {name=l309 lab=bit6s_5}
C {lab_pin.sym} 1980 2400 0 0 {name=l310 lab=iref}
C {lab_pin.sym} 2020 2430 0 0 {name=l311 lab=bit6s_6}
C {lab_pin.sym} 2020 2400 0 0 {name=l312 lab=vss}
T {eight in series for unit matching} 2030 2435 0 0 0.12 0.12 {}
C {nfet.sym} 0 2600 0 0 {name=Nbit6s6 model=nmos_rvt l=20n nfin=128}
C {lab_pin.sym} 20 2570 0 0 {name=l313 lab=bit6s_6}
C {lab_pin.sym} -20 2600 0 0 {name=l314 lab=iref}
C {lab_pin.sym} 20 2630 0 0 {name=l315 lab=bit6s_7}
C {lab_pin.sym} 20 2600 0 0 {name=l316 lab=vss}
T {eight in series for unit matching} 30 2635 0 0 0.12 0.12 {}
C {nfet.sym} 400 2600 0 0 {name=Nbit6s7 model=nmos_rvt l=20n nfin=128}
C {lab_pin.sym} 420 2570 0 0 {name=l317 lab=bit6s_7}
C {lab_pin.sym} 380 2600 0 0 {name=l318 lab=iref}
C {lab_pin.sym} 420 2630 0 0 {name=l319 lab=vss}
C {lab_pin.sym} 420 2600 0 0 {name=l320 lab=vss}
T {eight in series for unit matching} 430 2635 0 0 0.12 0.12 {}
C {nfet.sym} 800 2600 0 0 {name=Nsw7 model=nmos_lvt l=20n nfin=64}
C {lab_pin.sym} 820 2570 0 0 {name=l321 lab=isum}
C {lab_pin.sym} 780 2600 0 0 {name=l322 lab=b7}
C {lab_pin.sym} 820 2630 0 0 {name=l323 lab=bit7_top}
C {lab_pin.sym} 820 2600 0 0 {name=l324 lab=vss}
T {half a fin a unit, drop under 20 mv} 830 2635 0 0 0.12 0.12 {}
C {nfet.sym} 1200 2600 0 0 {name=Nbit7s0 model=nmos_rvt l=20n nfin=256}
C {lab_pin.sym} 1220 2570 0 0 {name=l325 lab=bit7_top}
C {lab_pin.sym} 1180 2600 0 0 {name=l326 lab=iref}
C {lab_pin.sym} 1220 2630 0 0 {name=l327 lab=bit7s_1}
C {lab_pin.sym} 1220 2600 0 0 {name=l328 lab=vss}
T {128 units of 2 fins} 1230 2635 0 0 0.12 0.12 {}
C {nfet.sym} 1600 2600 0 0 {name=Nbit7s1 model=nmos_rvt l=20n nfin=256}
C {lab_pin.sym} 1620 2570 0 0 {name=l329 lab=bit7s_1}
C {lab_pin.sym} 1580 2600 0 0 {name=l330 lab=iref}
C {lab_pin.sym} 1620 2630 0 0 {name=l331 lab=bit7s_2}
C {lab_pin.sym} 1620 2600 0 0 {name=l332 lab=vss}
T {eight in series for unit matching} 1630 2635 0 0 0.12 0.12 {}
C {nfet.sym} 2000 2600 0 0 {name=Nbit7s2 model=nmos_rvt l=20n nfin=256}
C {lab_pin.sym} 2020 2570 0 0 {name=l333 lab=bit7s_2}
C {lab_pin.sym} 1980 2600 0 0 {name=l334 lab=iref}
C {lab_pin.sym} 2020 2630 0 0 {name=l335 lab=bit7s_3}
C {lab_pin.sym} 2020 2600 0 0 {name=l336 lab=vss}
T {eight in series for unit matching} 2030 2635 0 0 0.12 0.12 {}
C {nfet.sym} 0 2800 0 0 {name=Nbit7s3 model=nmos_rvt l=20n nfin=256}
C {lab_pin.sym} 20 2770 0 0 {name=l337 lab=bit7s_3}
C {lab_pin.sym} -20 2800 0 0 {name=l338 lab=iref}
C {lab_pin.sym} 20 2830 0 0 {name=l339 lab=bit7s_4}
C {lab_pin.sym} 20 2800 0 0 {name=l340 lab=vss}
T {eight in series for unit matching} 30 2835 0 0 0.12 0.12 {}
C {nfet.sym} 400 2800 0 0 {name=Nbit7s4 model=nmos_rvt l=20n nfin=256}
C {lab_pin.sym} 420 2770 0 0 {name=l341 lab=bit7s_4}
C {lab_pin.sym} 380 2800 0 0 {name=l342 lab=iref}
C {lab_pin.sym} 420 2830 0 0 {name=l343 lab=bit7s_5}
C {lab_pin.sym} 420 2800 0 0 {name=l344 lab=vss}
T {eight in series for unit matching} 430 2835 0 0 0.12 0.12 {}
C {nfet.sym} 800 2800 0 0 {name=Nbit7s5 model=nmos_rvt l=20n nfin=256}
C {lab_pin.sym} 820 2770 0 0 {name=l345 lab=bit7s_5}
C {lab_pin.sym} 780 2800 0 0 {name=l346 lab=iref}
C {lab_pin.sym} 820 2830 0 0 {name=l347 lab=bit7s_6}
C {lab_pin.sym} 820 2800 0 0 {name=l348 lab=vss}
T {eight in series for unit matching} 830 2835 0 0 0.12 0.12 {}
C {nfet.sym} 1200 2800 0 0 {name=Nbit7s6 model=nmos_rvt l=20n nfin=256}
C {lab_pin.sym} 1220 2770 0 0 {name=l349 lab=bit7s_6}
C {lab_pin.sym} 1180 2800 0 0 {name=l350 lab=iref}
C {lab_pin.sym} 1220 2830 0 0 {name=l351 lab=bit7s_7}
C {lab_pin.sym} 1220 2800 0 0 {name=l352 lab=vss}
T {eight in series for unit matching} 1230 2835 0 0 0.12 0.12 {}
C {nfet.sym} 1600 2800 0 0 {name=Nbit7s7 model=nmos_rvt l=20n nfin=256}
C {lab_pin.sym} 1620 2770 0 0 {name=l353 lab=bit7s_7}
C {lab_pin.sym} 1580 2800 0 0 {name=l354 lab=iref}
C {lab_pin.sym} 1620 2830 0 0 {name=l355 lab=vss}
C {lab_pin.sym} 1620 2800 0 0 {name=l356 lab=vss}
T {eight in series for unit matching} 1630 2835 0 0 0.12 0.12 {}
C {wcap.sym} 0 3200 0 0 {name=C1 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 0 3170 0 0 {name=l357 lab=ref_1}
C {lab_pin.sym} 0 3230 0 0 {name=l358 lab=vss}
C {wcap.sym} 150 3200 0 0 {name=C2 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 150 3170 0 0 {name=l359 lab=ref_2}
C {lab_pin.sym} 150 3230 0 0 {name=l360 lab=vss}
C {wcap.sym} 300 3200 0 0 {name=C3 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 300 3170 0 0 {name=l361 lab=ref_3}
C {lab_pin.sym} 300 3230 0 0 {name=l362 lab=vss}
C {wcap.sym} 450 3200 0 0 {name=C4 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 450 3170 0 0 {name=l363 lab=ref_4}
C {lab_pin.sym} 450 3230 0 0 {name=l364 lab=vss}
C {wcap.sym} 600 3200 0 0 {name=C5 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 600 3170 0 0 {name=l365 lab=ref_5}
C {lab_pin.sym} 600 3230 0 0 {name=l366 lab=vss}
C {wcap.sym} 750 3200 0 0 {name=C6 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 750 3170 0 0 {name=l367 lab=ref_6}
C {lab_pin.sym} 750 3230 0 0 {name=l368 lab=vss}
C {wcap.sym} 900 3200 0 0 {name=C7 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 900 3170 0 0 {name=l369 lab=ref_7}
C {lab_pin.sym} 900 3230 0 0 {name=l370 lab=vss}
C {wcap.sym} 1050 3200 0 0 {name=C8 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 1050 3170 0 0 {name=l371 lab=base_top}
C {lab_pin.sym} 1050 3230 0 0 {name=l372 lab=vss}
C {wcap.sym} 1200 3200 0 0 {name=C9 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 1200 3170 0 0 {name=l373 lab=base_1}
C {lab_pin.sym} 1200 3230 0 0 {name=l374 lab=vss}
C {wcap.sym} 1350 3200 0 0 {name=C10 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 1350 3170 0 0 {name=l375 lab=base_2}
C {lab_pin.sym} 1350 3230 0 0 {name=l376 lab=vss}
C {wcap.sym} 1500 3200 0 0 {name=C11 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 1500 3170 0 0 {name=l377 lab=base_3}
C {lab_pin.sym} 1500 3230 0 0 {name=l378 lab=vss}
C {wcap.sym} 1650 3200 0 0 {name=C12 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 1650 3170 0 0 {name=l379 lab=base_4}
C {lab_pin.sym} 1650 3230 0 0 {name=l380 lab=vss}
C {wcap.sym} 1800 3200 0 0 {name=C13 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 1800 3170 0 0 {name=l381 lab=base_5}
C {lab_pin.sym} 1800 3230 0 0 {name=l382 lab=vss}
C {wcap.sym} 1950 3200 0 0 {name=C14 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 1950 3170 0 0 {name=l383 lab=base_6}
C {lab_pin.sym} 1950 3230 0 0 {name=l384 lab=vss}
C {wcap.sym} 2100 3200 0 0 {name=C15 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 2100 3170 0 0 {name=l385 lab=base_7}
C {lab_pin.sym} 2100 3230 0 0 {name=l386 lab=vss}
C {wcap.sym} 2250 3200 0 0 {name=C16 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 2250 3170 0 0 {name=l387 lab=bit0_top}
C {lab_pin.sym} 2250 3230 0 0 {name=l388 lab=vss}
C {wcap.sym} 0 3350 0 0 {name=C17 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 0 3320 0 0 {name=l389 lab=bit0s_1}
C {lab_pin.sym} 0 3380 0 0 {name=l390 lab=vss}
C {wcap.sym} 150 3350 0 0 {name=C18 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 150 3320 0 0 {name=l391 lab=bit0s_2}
C {lab_pin.sym} 150 3380 0 0 {name=l392 lab=vss}
C {wcap.sym} 300 3350 0 0 {name=C19 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 300 3320 0 0 {name=l393 lab=bit0s_3}
C {lab_pin.sym} 300 3380 0 0 {name=l394 lab=vss}
C {wcap.sym} 450 3350 0 0 {name=C20 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 450 3320 0 0 {name=l395 lab=bit0s_4}
C {lab_pin.sym} 450 3380 0 0 {name=l396 lab=vss}
C {wcap.sym} 600 3350 0 0 {name=C21 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 600 3320 0 0 {name=l397 lab=bit0s_5}
C {lab_pin.sym} 600 3380 0 0 {name=l398 lab=vss}
C {wcap.sym} 750 3350 0 0 {name=C22 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 750 3320 0 0 {name=l399 lab=bit0s_6}
C {lab_pin.sym} 750 3380 0 0 {name=l400 lab=vss}
C {wcap.sym} 900 3350 0 0 {name=C23 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 900 3320 0 0 {name=l401 lab=bit0s_7}
C {lab_pin.sym} 900 3380 0 0 {name=l402 lab=vss}
C {wcap.sym} 1050 3350 0 0 {name=C24 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 1050 3320 0 0 {name=l403 lab=bit1_top}
C {lab_pin.sym} 1050 3380 0 0 {name=l404 lab=vss}
C {wcap.sym} 1200 3350 0 0 {name=C25 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 1200 3320 0 0 {name=l405 lab=bit1s_1}
C {lab_pin.sym} 1200 3380 0 0 {name=l406 lab=vss}
C {wcap.sym} 1350 3350 0 0 {name=C26 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 1350 3320 0 0 {name=l407 lab=bit1s_2}
C {lab_pin.sym} 1350 3380 0 0 {name=l408 lab=vss}
C {wcap.sym} 1500 3350 0 0 {name=C27 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 1500 3320 0 0 {name=l409 lab=bit1s_3}
C {lab_pin.sym} 1500 3380 0 0 {name=l410 lab=vss}
C {wcap.sym} 1650 3350 0 0 {name=C28 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 1650 3320 0 0 {name=l411 lab=bit1s_4}
C {lab_pin.sym} 1650 3380 0 0 {name=l412 lab=vss}
C {wcap.sym} 1800 3350 0 0 {name=C29 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 1800 3320 0 0 {name=l413 lab=bit1s_5}
C {lab_pin.sym} 1800 3380 0 0 {name=l414 lab=vss}
C {wcap.sym} 1950 3350 0 0 {name=C30 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 1950 3320 0 0 {name=l415 lab=bit1s_6}
C {lab_pin.sym} 1950 3380 0 0 {name=l416 lab=vss}
C {wcap.sym} 2100 3350 0 0 {name=C31 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 2100 3320 0 0 {name=l417 lab=bit1s_7}
C {lab_pin.sym} 2100 3380 0 0 {name=l418 lab=vss}
C {wcap.sym} 2250 3350 0 0 {name=C32 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 2250 3320 0 0 {name=l419 lab=bit2_top}
C {lab_pin.sym} 2250 3380 0 0 {name=l420 lab=vss}
C {wcap.sym} 0 3500 0 0 {name=C33 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 0 3470 0 0 {name=l421 lab=bit2s_1}
C {lab_pin.sym} 0 3530 0 0 {name=l422 lab=vss}
C {wcap.sym} 150 3500 0 0 {name=C34 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 150 3470 0 0 {name=l423 lab=bit2s_2}
C {lab_pin.sym} 150 3530 0 0 {name=l424 lab=vss}
C {wcap.sym} 300 3500 0 0 {name=C35 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 300 3470 0 0 {name=l425 lab=bit2s_3}
C {lab_pin.sym} 300 3530 0 0 {name=l426 lab=vss}
C {wcap.sym} 450 3500 0 0 {name=C36 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 450 3470 0 0 {name=l427 lab=bit2s_4}
C {lab_pin.sym} 450 3530 0 0 {name=l428 lab=vss}
C {wcap.sym} 600 3500 0 0 {name=C37 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 600 3470 0 0 {name=l429 lab=bit2s_5}
C {lab_pin.sym} 600 3530 0 0 {name=l430 lab=vss}
C {wcap.sym} 750 3500 0 0 {name=C38 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 750 3470 0 0 {name=l431 lab=bit2s_6}
C {lab_pin.sym} 750 3530 0 0 {name=l432 lab=vss}
C {wcap.sym} 900 3500 0 0 {name=C39 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 900 3470 0 0 {name=l433 lab=bit2s_7}
C {lab_pin.sym} 900 3530 0 0 {name=l434 lab=vss}
C {wcap.sym} 1050 3500 0 0 {name=C40 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 1050 3470 0 0 {name=l435 lab=bit3_top}
C {lab_pin.sym} 1050 3530 0 0 {name=l436 lab=vss}
C {wcap.sym} 1200 3500 0 0 {name=C41 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 1200 3470 0 0 {name=l437 lab=bit3s_1}
C {lab_pin.sym} 1200 3530 0 0 {name=l438 lab=vss}
C {wcap.sym} 1350 3500 0 0 {name=C42 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 1350 3470 0 0 {name=l439 lab=bit3s_2}
C {lab_pin.sym} 1350 3530 0 0 {name=l440 lab=vss}
C {wcap.sym} 1500 3500 0 0 {name=C43 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 1500 3470 0 0 {name=l441 lab=bit3s_3}
C {lab_pin.sym} 1500 3530 0 0 {name=l442 lab=vss}
C {wcap.sym} 1650 3500 0 0 {name=C44 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 1650 3470 0 0 {name=l443 lab=bit3s_4}
C {lab_pin.sym} 1650 3530 0 0 {name=l444 lab=vss}
C {wcap.sym} 1800 3500 0 0 {name=C45 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 1800 3470 0 0 {name=l445 lab=bit3s_5}
C {lab_pin.sym} 1800 3530 0 0 {name=l446 lab=vss}
C {wcap.sym} 1950 3500 0 0 {name=C46 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 1950 3470 0 0 {name=l447 lab=bit3s_6}
C {lab_pin.sym} 1950 3530 0 0 {name=l448 lab=vss}
C {wcap.sym} 2100 3500 0 0 {name=C47 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 2100 3470 0 0 {name=l449 lab=bit3s_7}
C {lab_pin.sym} 2100 3530 0 0 {name=l450 lab=vss}
C {wcap.sym} 2250 3500 0 0 {name=C48 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 2250 3470 0 0 {name=l451 lab=bit4_top}
C {lab_pin.sym} 2250 3530 0 0 {name=l452 lab=vss}
C {wcap.sym} 0 3650 0 0 {name=C49 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 0 3620 0 0 {name=l453 lab=bit4s_1}
C {lab_pin.sym} 0 3680 0 0 {name=l454 lab=vss}
C {wcap.sym} 150 3650 0 0 {name=C50 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 150 3620 0 0 {name=l455 lab=bit4s_2}
C {lab_pin.sym} 150 3680 0 0 {name=l456 lab=vss}
C {wcap.sym} 300 3650 0 0 {name=C51 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 300 3620 0 0 {name=l457 lab=bit4s_3}
C {lab_pin.sym} 300 3680 0 0 {name=l458 lab=vss}
C {wcap.sym} 450 3650 0 0 {name=C52 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 450 3620 0 0 {name=l459 lab=bit4s_4}
C {lab_pin.sym} 450 3680 0 0 {name=l460 lab=vss}
C {wcap.sym} 600 3650 0 0 {name=C53 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 600 3620 0 0 {name=l461 lab=bit4s_5}
C {lab_pin.sym} 600 3680 0 0 {name=l462 lab=vss}
C {wcap.sym} 750 3650 0 0 {name=C54 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 750 3620 0 0 {name=l463 lab=bit4s_6}
C {lab_pin.sym} 750 3680 0 0 {name=l464 lab=vss}
C {wcap.sym} 900 3650 0 0 {name=C55 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 900 3620 0 0 {name=l465 lab=bit4s_7}
C {lab_pin.sym} 900 3680 0 0 {name=l466 lab=vss}
C {wcap.sym} 1050 3650 0 0 {name=C56 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 1050 3620 0 0 {name=l467 lab=bit5_top}
C {lab_pin.sym} 1050 3680 0 0 {name=l468 lab=vss}
C {wcap.sym} 1200 3650 0 0 {name=C57 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 1200 3620 0 0 {name=l469 lab=bit5s_1}
C {lab_pin.sym} 1200 3680 0 0 {name=l470 lab=vss}
C {wcap.sym} 1350 3650 0 0 {name=C58 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 1350 3620 0 0 {name=l471 lab=bit5s_2}
C {lab_pin.sym} 1350 3680 0 0 {name=l472 lab=vss}
C {wcap.sym} 1500 3650 0 0 {name=C59 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 1500 3620 0 0 {name=l473 lab=bit5s_3}
C {lab_pin.sym} 1500 3680 0 0 {name=l474 lab=vss}
C {wcap.sym} 1650 3650 0 0 {name=C60 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 1650 3620 0 0 {name=l475 lab=bit5s_4}
C {lab_pin.sym} 1650 3680 0 0 {name=l476 lab=vss}
C {wcap.sym} 1800 3650 0 0 {name=C61 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 1800 3620 0 0 {name=l477 lab=bit5s_5}
C {lab_pin.sym} 1800 3680 0 0 {name=l478 lab=vss}
C {wcap.sym} 1950 3650 0 0 {name=C62 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 1950 3620 0 0 {name=l479 lab=bit5s_6}
C {lab_pin.sym} 1950 3680 0 0 {name=l480 lab=vss}
C {wcap.sym} 2100 3650 0 0 {name=C63 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 2100 3620 0 0 {name=l481 lab=bit5s_7}
C {lab_pin.sym} 2100 3680 0 0 {name=l482 lab=vss}
C {wcap.sym} 2250 3650 0 0 {name=C64 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 2250 3620 0 0 {name=l483 lab=bit6_top}
C {lab_pin.sym} 2250 3680 0 0 {name=l484 lab=vss}
C {wcap.sym} 0 3800 0 0 {name=C65 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 0 3770 0 0 {name=l485 lab=bit6s_1}
C {lab_pin.sym} 0 3830 0 0 {name=l486 lab=vss}
C {wcap.sym} 150 3800 0 0 {name=C66 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 150 3770 0 0 {name=l487 lab=bit6s_2}
C {lab_pin.sym} 150 3830 0 0 {name=l488 lab=vss}
C {wcap.sym} 300 3800 0 0 {name=C67 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 300 3770 0 0 {name=l489 lab=bit6s_3}
C {lab_pin.sym} 300 3830 0 0 {name=l490 lab=vss}
C {wcap.sym} 450 3800 0 0 {name=C68 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 450 3770 0 0 {name=l491 lab=bit6s_4}
C {lab_pin.sym} 450 3830 0 0 {name=l492 lab=vss}
C {wcap.sym} 600 3800 0 0 {name=C69 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 600 3770 0 0 {name=l493 lab=bit6s_5}
C {lab_pin.sym} 600 3830 0 0 {name=l494 lab=vss}
C {wcap.sym} 750 3800 0 0 {name=C70 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 750 3770 0 0 {name=l495 lab=bit6s_6}
C {lab_pin.sym} 750 3830 0 0 {name=l496 lab=vss}
C {wcap.sym} 900 3800 0 0 {name=C71 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 900 3770 0 0 {name=l497 lab=bit6s_7}
C {lab_pin.sym} 900 3830 0 0 {name=l498 lab=vss}
C {wcap.sym} 1050 3800 0 0 {name=C72 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 1050 3770 0 0 {name=l499 lab=bit7_top}
C {lab_pin.sym} 1050 3830 0 0 {name=l500 lab=vss}
C {wcap.sym} 1200 3800 0 0 {name=C73 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 1200 3770 0 0 {name=l501 lab=bit7s_1}
C {lab_pin.sym} 1200 3830 0 0 {name=l502 lab=vss}
C {wcap.sym} 1350 3800 0 0 {name=C74 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 1350 3770 0 0 {name=l503 lab=bit7s_2}
C {lab_pin.sym} 1350 3830 0 0 {name=l504 lab=vss}
C {wcap.sym} 1500 3800 0 0 {name=C75 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 1500 3770 0 0 {name=l505 lab=bit7s_3}
C {lab_pin.sym} 1500 3830 0 0 {name=l506 lab=vss}
C {wcap.sym} 1650 3800 0 0 {name=C76 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 1650 3770 0 0 {name=l507 lab=bit7s_4}
C {lab_pin.sym} 1650 3830 0 0 {name=l508 lab=vss}
C {wcap.sym} 1800 3800 0 0 {name=C77 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 1800 3770 0 0 {name=l509 lab=bit7s_5}
C {lab_pin.sym} 1800 3830 0 0 {name=l510 lab=vss}
C {wcap.sym} 1950 3800 0 0 {name=C78 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 1950 3770 0 0 {name=l511 lab=bit7s_6}
C {lab_pin.sym} 1950 3830 0 0 {name=l512 lab=vss}
C {wcap.sym} 2100 3800 0 0 {name=C79 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 2100 3770 0 0 {name=l513 lab=bit7s_7}
C {lab_pin.sym} 2100 3830 0 0 {name=l514 lab=vss}
C {wcap.sym} 2250 3800 0 0 {name=C80 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 2250 3770 0 0 {name=l515 lab=iref}
C {lab_pin.sym} 2250 3830 0 0 {name=l516 lab=vss}
C {wcap.sym} 0 3950 0 0 {name=C81 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 0 3920 0 0 {name=l517 lab=isum}
C {lab_pin.sym} 0 3980 0 0 {name=l518 lab=vss}
C {ipin.sym} -400 4250 0 0 {name=p1 lab=b0}
C {ipin.sym} -400 4290 0 0 {name=p2 lab=b1}
C {ipin.sym} -400 4330 0 0 {name=p3 lab=b2}
C {ipin.sym} -400 4370 0 0 {name=p4 lab=b3}
C {ipin.sym} -400 4410 0 0 {name=p5 lab=b4}
C {ipin.sym} -400 4450 0 0 {name=p6 lab=b5}
C {ipin.sym} -400 4490 0 0 {name=p7 lab=b6}
C {ipin.sym} -400 4530 0 0 {name=p8 lab=b7}
C {iopin.sym} -400 4570 0 0 {name=p9 lab=iref}
C {iopin.sym} -400 4610 0 0 {name=p10 lab=isum}
C {iopin.sym} -400 4650 0 0 {name=p11 lab=vdd}
C {iopin.sym} -400 4690 0 0 {name=p12 lab=vss}
