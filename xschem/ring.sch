v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {pfet.sym} 0 0 0 0 {name=Nload1 model=pmos_slvt l=20n nfin=320}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=load_mid}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=isum}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {320 fins keep isum near 0.38 v at 850 ua} 30 35 0 0 0.12 0.12 {}
C {pfet.sym} 400 0 0 0 {name=Nload2 model=pmos_slvt l=20n nfin=320}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=isum}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=isum}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=load_mid}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vdd}
T {series pair, twice the length like the starve devices} 430 35 0 0 0.12 0.12 {}
C {pfet.sym} 800 0 0 0 {name=Nnbsrc1 model=pmos_slvt l=20n nfin=80}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=nbsrc_mid}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=isum}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vdd}
T {80 of 320 fins, a quarter of isum} 830 35 0 0 0.12 0.12 {}
C {pfet.sym} 1200 0 0 0 {name=Nnbsrc2 model=pmos_slvt l=20n nfin=80}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=nbias}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=isum}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=nbsrc_mid}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vdd}
T {series pair like the load} 1230 35 0 0 0.12 0.12 {}
C {nfet.sym} 1600 0 0 0 {name=Nnbdio1 model=nmos_slvt l=20n nfin=24}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=nbias}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=nbias}
C {lab_pin.sym} 1620 30 0 0 {name=l19 lab=nbdio_mid}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=vss}
T {24 fins put nbias near 0.4 v} 1630 35 0 0 0.12 0.12 {}
C {nfet.sym} 2000 0 0 0 {name=Nnbdio2 model=nmos_slvt l=20n nfin=24}
C {lab_pin.sym} 2020 -30 0 0 {name=l21 lab=nbdio_mid}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=nbias}
C {lab_pin.sym} 2020 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 2020 0 0 0 {name=l24 lab=vss}
T {series pair like the starve devices} 2030 35 0 0 0.12 0.12 {}
C {pfet.sym} 0 200 0 0 {name=Nvbsrc1 model=pmos_slvt l=20n nfin=10}
C {lab_pin.sym} 20 170 0 0 {name=l25 lab=vbsrc_mid}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=isum}
C {lab_pin.sym} 20 230 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 20 200 0 0 {name=l28 lab=vdd}
T {10 of 320 fins give 25 ua at 4 ghz} 30 235 0 0 0.12 0.12 {}
C {pfet.sym} 400 200 0 0 {name=Nvbsrc2 model=pmos_slvt l=20n nfin=10}
C {lab_pin.sym} 420 170 0 0 {name=l29 lab=vbn}
C {lab_pin.sym} 380 200 0 0 {name=l30 lab=isum}
C {lab_pin.sym} 420 230 0 0 {name=l31 lab=vbsrc_mid}
C {lab_pin.sym} 420 200 0 0 {name=l32 lab=vdd}
T {series pair like the load} 430 235 0 0 0.12 0.12 {}
C {nfet.sym} 800 200 0 0 {name=Nvbn model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 820 170 0 0 {name=l33 lab=vbn}
C {lab_pin.sym} 780 200 0 0 {name=l34 lab=vbn}
C {lab_pin.sym} 820 230 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 820 200 0 0 {name=l36 lab=vss}
T {2 fins, the pump mirrors x4 from it} 830 235 0 0 0.12 0.12 {}
C {pfet.sym} 1200 200 0 0 {name=Nmxps1 model=pmos_slvt l=20n nfin=56}
C {lab_pin.sym} 1220 170 0 0 {name=l37 lab=mx_pm}
C {lab_pin.sym} 1180 200 0 0 {name=l38 lab=isum}
C {lab_pin.sym} 1220 230 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 1220 200 0 0 {name=l40 lab=vdd}
T {56 fins as in every stage} 1230 235 0 0 0.12 0.12 {}
C {pfet.sym} 1600 200 0 0 {name=Nmxps2 model=pmos_slvt l=20n nfin=56}
C {lab_pin.sym} 1620 170 0 0 {name=l41 lab=mx_ps}
C {lab_pin.sym} 1580 200 0 0 {name=l42 lab=isum}
C {lab_pin.sym} 1620 230 0 0 {name=l43 lab=mx_pm}
C {lab_pin.sym} 1620 200 0 0 {name=l44 lab=vdd}
T {series pair against flicker} 1630 235 0 0 0.12 0.12 {}
C {pfet.sym} 2000 200 0 0 {name=Nmxrsp model=pmos_slvt l=20n nfin=96}
C {lab_pin.sym} 2020 170 0 0 {name=l45 lab=mx_ra}
C {lab_pin.sym} 1980 200 0 0 {name=l46 lab=sel}
C {lab_pin.sym} 2020 230 0 0 {name=l47 lab=mx_ps}
C {lab_pin.sym} 2020 200 0 0 {name=l48 lab=vdd}
T {96 fins, two in series per branch} 2030 235 0 0 0.12 0.12 {}
C {pfet.sym} 0 400 0 0 {name=Nmxrdp model=pmos_slvt l=20n nfin=96}
C {lab_pin.sym} 20 370 0 0 {name=l49 lab=ph1}
C {lab_pin.sym} -20 400 0 0 {name=l50 lab=ph5}
C {lab_pin.sym} 20 430 0 0 {name=l51 lab=mx_ra}
C {lab_pin.sym} 20 400 0 0 {name=l52 lab=vdd}
T {96 fins, two in series per branch} 30 435 0 0 0.12 0.12 {}
C {pfet.sym} 400 400 0 0 {name=Nmxisp model=pmos_slvt l=20n nfin=96}
C {lab_pin.sym} 420 370 0 0 {name=l53 lab=mx_ia}
C {lab_pin.sym} 380 400 0 0 {name=l54 lab=selh_b}
C {lab_pin.sym} 420 430 0 0 {name=l55 lab=mx_ps}
C {lab_pin.sym} 420 400 0 0 {name=l56 lab=vdd}
T {on selh_b, held until ph5 falls} 430 435 0 0 0.12 0.12 {}
C {pfet.sym} 800 400 0 0 {name=Nmxidp model=pmos_slvt l=20n nfin=96}
C {lab_pin.sym} 820 370 0 0 {name=l57 lab=ph1}
C {lab_pin.sym} 780 400 0 0 {name=l58 lab=refd_inj}
C {lab_pin.sym} 820 430 0 0 {name=l59 lab=mx_ia}
C {lab_pin.sym} 820 400 0 0 {name=l60 lab=vdd}
T {96 fins, same as the ring branch} 830 435 0 0 0.12 0.12 {}
C {nfet.sym} 1200 400 0 0 {name=Nmxrdn model=nmos_slvt l=20n nfin=96}
C {lab_pin.sym} 1220 370 0 0 {name=l61 lab=ph1}
C {lab_pin.sym} 1180 400 0 0 {name=l62 lab=ph5}
C {lab_pin.sym} 1220 430 0 0 {name=l63 lab=mx_rb}
C {lab_pin.sym} 1220 400 0 0 {name=l64 lab=vss}
T {96 fins, two in series per branch} 1230 435 0 0 0.12 0.12 {}
C {nfet.sym} 1600 400 0 0 {name=Nmxrsn model=nmos_slvt l=20n nfin=96}
C {lab_pin.sym} 1620 370 0 0 {name=l65 lab=mx_rb}
C {lab_pin.sym} 1580 400 0 0 {name=l66 lab=selh_b}
C {lab_pin.sym} 1620 430 0 0 {name=l67 lab=mx_en}
C {lab_pin.sym} 1620 400 0 0 {name=l68 lab=vss}
T {on selh_b, held until ph5 falls} 1630 435 0 0 0.12 0.12 {}
C {nfet.sym} 2000 400 0 0 {name=Nmxidn model=nmos_slvt l=20n nfin=96}
C {lab_pin.sym} 2020 370 0 0 {name=l69 lab=ph1}
C {lab_pin.sym} 1980 400 0 0 {name=l70 lab=refd_inj}
C {lab_pin.sym} 2020 430 0 0 {name=l71 lab=mx_ib}
C {lab_pin.sym} 2020 400 0 0 {name=l72 lab=vss}
T {96 fins, same as the ring branch} 2030 435 0 0 0.12 0.12 {}
C {nfet.sym} 0 600 0 0 {name=Nmxisn model=nmos_slvt l=20n nfin=96}
C {lab_pin.sym} 20 570 0 0 {name=l73 lab=mx_ib}
C {lab_pin.sym} -20 600 0 0 {name=l74 lab=selh}
C {lab_pin.sym} 20 630 0 0 {name=l75 lab=mx_en}
C {lab_pin.sym} 20 600 0 0 {name=l76 lab=vss}
T {on selh, so the reference branch drives ph1 both ways in the hold} 30 635 0 0 0.12 0.12 {}
C {nfet.sym} 400 600 0 0 {name=Nmxen model=nmos_slvt l=20n nfin=192}
C {lab_pin.sym} 420 570 0 0 {name=l77 lab=mx_en}
C {lab_pin.sym} 380 600 0 0 {name=l78 lab=en_l}
C {lab_pin.sym} 420 630 0 0 {name=l79 lab=mx_ns}
C {lab_pin.sym} 420 600 0 0 {name=l80 lab=vss}
T {192 fins, run switch drops little} 430 635 0 0 0.12 0.12 {}
C {nfet.sym} 800 600 0 0 {name=Nmxns2 model=nmos_slvt l=20n nfin=17}
C {lab_pin.sym} 820 570 0 0 {name=l81 lab=mx_ns}
C {lab_pin.sym} 780 600 0 0 {name=l82 lab=nbias}
C {lab_pin.sym} 820 630 0 0 {name=l83 lab=mx_nm}
C {lab_pin.sym} 820 600 0 0 {name=l84 lab=vss}
T {17 fins as in every stage} 830 635 0 0 0.12 0.12 {}
C {nfet.sym} 1200 600 0 0 {name=Nmxns1 model=nmos_slvt l=20n nfin=17}
C {lab_pin.sym} 1220 570 0 0 {name=l85 lab=mx_nm}
C {lab_pin.sym} 1180 600 0 0 {name=l86 lab=nbias}
C {lab_pin.sym} 1220 630 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1220 600 0 0 {name=l88 lab=vss}
T {series pair against flicker} 1230 635 0 0 0.12 0.12 {}
C {pfet.sym} 1600 600 0 0 {name=Nmxoff model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1620 570 0 0 {name=l89 lab=ph1}
C {lab_pin.sym} 1580 600 0 0 {name=l90 lab=en_l}
C {lab_pin.sym} 1620 630 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 1620 600 0 0 {name=l92 lab=vdd}
T {2 fins hold ph1 high while stopped} 1630 635 0 0 0.12 0.12 {}
C {pfet.sym} 2000 600 0 0 {name=Nst2ps1 model=pmos_slvt l=20n nfin=56}
C {lab_pin.sym} 2020 570 0 0 {name=l93 lab=st2_pm}
C {lab_pin.sym} 1980 600 0 0 {name=l94 lab=isum}
C {lab_pin.sym} 2020 630 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 2020 600 0 0 {name=l96 lab=vdd}
T {56 of 320 fins put 4 ghz near 850 ua} 2030 635 0 0 0.12 0.12 {}
C {pfet.sym} 0 800 0 0 {name=Nst2ps2 model=pmos_slvt l=20n nfin=56}
C {lab_pin.sym} 20 770 0 0 {name=l97 lab=st2_ps}
C {lab_pin.sym} -20 800 0 0 {name=l98 lab=isum}
C {lab_pin.sym} 20 830 0 0 {name=l99 lab=st2_pm}
C {lab_pin.sym} 20 800 0 0 {name=l100 lab=vdd}
T {series pair against flicker} 30 835 0 0 0.12 0.12 {}
C {pfet.sym} 400 800 0 0 {name=Nst2p model=pmos_slvt l=20n nfin=48}
C {lab_pin.sym} 420 770 0 0 {name=l101 lab=ph2}
C {lab_pin.sym} 380 800 0 0 {name=l102 lab=ph1}
C {lab_pin.sym} 420 830 0 0 {name=l103 lab=st2_ps}
C {lab_pin.sym} 420 800 0 0 {name=l104 lab=vdd}
T {48 fins so the starve pair sets the edge} 430 835 0 0 0.12 0.12 {}
C {nfet.sym} 800 800 0 0 {name=Nst2n model=nmos_slvt l=20n nfin=48}
C {lab_pin.sym} 820 770 0 0 {name=l105 lab=ph2}
C {lab_pin.sym} 780 800 0 0 {name=l106 lab=ph1}
C {lab_pin.sym} 820 830 0 0 {name=l107 lab=st2_ns}
C {lab_pin.sym} 820 800 0 0 {name=l108 lab=vss}
T {48 fins so the starve pair sets the edge} 830 835 0 0 0.12 0.12 {}
C {nfet.sym} 1200 800 0 0 {name=Nst2ns2 model=nmos_slvt l=20n nfin=17}
C {lab_pin.sym} 1220 770 0 0 {name=l109 lab=st2_ns}
C {lab_pin.sym} 1180 800 0 0 {name=l110 lab=nbias}
C {lab_pin.sym} 1220 830 0 0 {name=l111 lab=st2_nm}
C {lab_pin.sym} 1220 800 0 0 {name=l112 lab=vss}
T {17 of 24 fins match the pmos starve current} 1230 835 0 0 0.12 0.12 {}
C {nfet.sym} 1600 800 0 0 {name=Nst2ns1 model=nmos_slvt l=20n nfin=17}
C {lab_pin.sym} 1620 770 0 0 {name=l113 lab=st2_nm}
C {lab_pin.sym} 1580 800 0 0 {name=l114 lab=nbias}
C {lab_pin.sym} 1620 830 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 1620 800 0 0 {name=l116 lab=vss}
T {series pair against flicker} 1630 835 0 0 0.12 0.12 {}
C {pfet.sym} 2000 800 0 0 {name=Nst3ps1 model=pmos_slvt l=20n nfin=56}
C {lab_pin.sym} 2020 770 0 0 {name=l117 lab=st3_pm}
C {lab_pin.sym} 1980 800 0 0 {name=l118 lab=isum}
C {lab_pin.sym} 2020 830 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} 2020 800 0 0 {name=l120 lab=vdd}
T {56 of 320 fins put 4 ghz near 850 ua} 2030 835 0 0 0.12 0.12 {}
C {pfet.sym} 0 1000 0 0 {name=Nst3ps2 model=pmos_slvt l=20n nfin=56}
C {lab_pin.sym} 20 970 0 0 {name=l121 lab=st3_ps}
C {lab_pin.sym} -20 1000 0 0 {name=l122 lab=isum}
C {lab_pin.sym} 20 1030 0 0 {name=l123 lab=st3_pm}
C {lab_pin.sym} 20 1000 0 0 {name=l124 lab=vdd}
T {series pair against flicker} 30 1035 0 0 0.12 0.12 {}
C {pfet.sym} 400 1000 0 0 {name=Nst3p model=pmos_slvt l=20n nfin=48}
C {lab_pin.sym} 420 970 0 0 {name=l125 lab=ph3}
C {lab_pin.sym} 380 1000 0 0 {name=l126 lab=ph2}
C {lab_pin.sym} 420 1030 0 0 {name=l127 lab=st3_ps}
C {lab_pin.sym} 420 1000 0 0 {name=l128 lab=vdd}
T {48 fins so the starve pair sets the edge} 430 1035 0 0 0.12 0.12 {}
C {nfet.sym} 800 1000 0 0 {name=Nst3n model=nmos_slvt l=20n nfin=48}
C {lab_pin.sym} 820 970 0 0 {name=l129 lab=ph3}
C {lab_pin.sym} 780 1000 0 0 {name=l130 lab=ph2}
C {lab_pin.sym} 820 1030 0 0 {name=l131 lab=st3_ns}
C {lab_pin.sym} 820 1000 0 0 {name=l132 lab=vss}
T {48 fins so the starve pair sets the edge} 830 1035 0 0 0.12 0.12 {}
C {nfet.sym} 1200 1000 0 0 {name=Nst3ns2 model=nmos_slvt l=20n nfin=17}
C {lab_pin.sym} 1220 970 0 0 {name=l133 lab=st3_ns}
C {lab_pin.sym} 1180 1000 0 0 {name=l134 lab=nbias}
C {lab_pin.sym} 1220 1030 0 0 {name=l135 lab=st3_nm}
C {lab_pin.sym} 1220 1000 0 0 {name=l136 lab=vss}
T {17 of 24 fins match the pmos starve current} 1230 1035 0 0 0.12 0.12 {}
C {nfet.sym} 1600 1000 0 0 {name=Nst3ns1 model=nmos_slvt l=20n nfin=17}
C {lab_pin.sym} 1620 970 0 0 {name=l137 lab=st3_nm}
C {lab_pin.sym} 1580 1000 0 0 {name=l138 lab=nbias}
C {lab_pin.sym} 1620 1030 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 1620 1000 0 0 {name=l140 lab=vss}
T {series pair against flicker} 1630 1035 0 0 0.12 0.12 {}
C {pfet.sym} 2000 1000 0 0 {name=Nst4ps1 model=pmos_slvt l=20n nfin=56}
C {lab_pin.sym} 2020 970 0 0 {name=l141 lab=st4_pm}
C {lab_pin.sym} 1980 1000 0 0 {name=l142 lab=isum}
C {lab_pin.sym} 2020 1030 0 0 {name=l143 lab=vdd}
C {lab_pin.sym} 2020 1000 0 0 {name=l144 lab=vdd}
T {56 of 320 fins put 4 ghz near 850 ua} 2030 1035 0 0 0.12 0.12 {}
C {pfet.sym} 0 1200 0 0 {name=Nst4ps2 model=pmos_slvt l=20n nfin=56}
C {lab_pin.sym} 20 1170 0 0 {name=l145 lab=st4_ps}
C {lab_pin.sym} -20 1200 0 0 {name=l146 lab=isum}
C {lab_pin.sym} 20 1230 0 0 {name=l147 lab=st4_pm}
C {lab_pin.sym} 20 1200 0 0 {name=l148 lab=vdd}
T {series pair against flicker} 30 1235 0 0 0.12 0.12 {}
C {pfet.sym} 400 1200 0 0 {name=Nst4p model=pmos_slvt l=20n nfin=48}
C {lab_pin.sym} 420 1170 0 0 {name=l149 lab=ph4}
C {lab_pin.sym} 380 1200 0 0 {name=l150 lab=ph3}
C {lab_pin.sym} 420 1230 0 0 {name=l151 lab=st4_ps}
C {lab_pin.sym} 420 1200 0 0 {name=l152 lab=vdd}
T {48 fins so the starve pair sets the edge} 430 1235 0 0 0.12 0.12 {}
C {nfet.sym} 800 1200 0 0 {name=Nst4n model=nmos_slvt l=20n nfin=48}
C {lab_pin.sym} 820 1170 0 0 {name=l153 lab=ph4}
C {lab_pin.sym} 780 1200 0 0 {name=l154 lab=ph3}
C {lab_pin.sym} 820 1230 0 0 {name=l155 lab=st4_ns}
C {lab_pin.sym} 820 1200 0 0 {name=l156 lab=vss}
T {48 fins so the starve pair sets the edge} 830 1235 0 0 0.12 0.12 {}
C {nfet.sym} 1200 1200 0 0 {name=Nst4ns2 model=nmos_slvt l=20n nfin=17}
C {lab_pin.sym} 1220 1170 0 0 {name=l157 lab=st4_ns}
C {lab_pin.sym} 1180 1200 0 0 {name=l158 lab=nbias}
C {lab_pin.sym} 1220 1230 0 0 {name=l159 lab=st4_nm}
C {lab_pin.sym} 1220 1200 0 0 {name=l160 lab=vss}
T {17 of 24 fins match the pmos starve current} 1230 1235 0 0 0.12 0.12 {}
C {nfet.sym} 1600 1200 0 0 {name=Nst4ns1 model=nmos_slvt l=20n nfin=17}
C {lab_pin.sym} 1620 1170 0 0 {name=l161 lab=st4_nm}
C {lab_pin.sym} 1580 1200 0 0 {name=l162 lab=nbias}
C {lab_pin.sym} 1620 1230 0 0 {name=l163 lab=vss}
C {lab_pin.sym} 1620 1200 0 0 {name=l164 lab=vss}
T {series pair against flicker} 1630 1235 0 0 0.12 0.12 {}
C {pfet.sym} 2000 1200 0 0 {name=Nst5ps1 model=pmos_slvt l=20n nfin=56}
C {lab_pin.sym} 2020 1170 0 0 {name=l165 lab=st5_pm}
C {lab_pin.sym} 1980 1200 0 0 {name=l166 lab=isum}
C {lab_pin.sym} 2020 1230 0 0 {name=l167 lab=vdd}
C {lab_pin.sym} 2020 1200 0 0 {name=l168 lab=vdd}
T {56 of 320 fins put 4 ghz near 850 ua} 2030 1235 0 0 0.12 0.12 {}
C {pfet.sym} 0 1400 0 0 {name=Nst5ps2 model=pmos_slvt l=20n nfin=56}
C {lab_pin.sym} 20 1370 0 0 {name=l169 lab=st5_ps}
C {lab_pin.sym} -20 1400 0 0 {name=l170 lab=isum}
C {lab_pin.sym} 20 1430 0 0 {name=l171 lab=st5_pm}
C {lab_pin.sym} 20 1400 0 0 {name=l172 lab=vdd}
T {series pair against flicker} 30 1435 0 0 0.12 0.12 {}
C {pfet.sym} 400 1400 0 0 {name=Nst5p model=pmos_slvt l=20n nfin=48}
C {lab_pin.sym} 420 1370 0 0 {name=l173 lab=ph5}
C {lab_pin.sym} 380 1400 0 0 {name=l174 lab=ph4}
C {lab_pin.sym} 420 1430 0 0 {name=l175 lab=st5_ps}
C {lab_pin.sym} 420 1400 0 0 {name=l176 lab=vdd}
T {48 fins so the starve pair sets the edge} 430 1435 0 0 0.12 0.12 {}
C {nfet.sym} 800 1400 0 0 {name=Nst5n model=nmos_slvt l=20n nfin=48}
C {lab_pin.sym} 820 1370 0 0 {name=l177 lab=ph5}
C {lab_pin.sym} 780 1400 0 0 {name=l178 lab=ph4}
C {lab_pin.sym} 820 1430 0 0 {name=l179 lab=st5_ns}
C {lab_pin.sym} 820 1400 0 0 {name=l180 lab=vss}
T {48 fins so the starve pair sets the edge} 830 1435 0 0 0.12 0.12 {}
C {nfet.sym} 1200 1400 0 0 {name=Nst5ns2 model=nmos_slvt l=20n nfin=17}
C {lab_pin.sym} 1220 1370 0 0 {name=l181 lab=st5_ns}
C {lab_pin.sym} 1180 1400 0 0 {name=l182 lab=nbias}
C {lab_pin.sym} 1220 1430 0 0 {name=l183 lab=st5_nm}
C {lab_pin.sym} 1220 1400 0 0 {name=l184 lab=vss}
T {17 of 24 fins match the pmos starve current} 1230 1435 0 0 0.12 0.12 {}
C {nfet.sym} 1600 1400 0 0 {name=Nst5ns1 model=nmos_slvt l=20n nfin=17}
C {lab_pin.sym} 1620 1370 0 0 {name=l185 lab=st5_nm}
C {lab_pin.sym} 1580 1400 0 0 {name=l186 lab=nbias}
C {lab_pin.sym} 1620 1430 0 0 {name=l187 lab=vss}
C {lab_pin.sym} 1620 1400 0 0 {name=l188 lab=vss}
T {series pair against flicker} 1630 1435 0 0 0.12 0.12 {}
C {pfet.sym} 2000 1400 0 0 {name=Nrpips1 model=pmos_slvt l=20n nfin=80}
C {lab_pin.sym} 2020 1370 0 0 {name=l189 lab=rpi_pm}
C {lab_pin.sym} 1980 1400 0 0 {name=l190 lab=isum}
C {lab_pin.sym} 2020 1430 0 0 {name=l191 lab=vdd}
C {lab_pin.sym} 2020 1400 0 0 {name=l192 lab=vdd}
T {80 and 24 fins, 1.4 times a ring stage for the heavier replica load, so refd_inj falls like ph5} 2030 1435 0 0 0.12 0.12 {}
C {pfet.sym} 0 1600 0 0 {name=Nrpips2 model=pmos_slvt l=20n nfin=80}
C {lab_pin.sym} 20 1570 0 0 {name=l193 lab=rpi_ps}
C {lab_pin.sym} -20 1600 0 0 {name=l194 lab=isum}
C {lab_pin.sym} 20 1630 0 0 {name=l195 lab=rpi_pm}
C {lab_pin.sym} 20 1600 0 0 {name=l196 lab=vdd}
T {series pair against flicker} 30 1635 0 0 0.12 0.12 {}
C {pfet.sym} 400 1600 0 0 {name=Nrpip model=pmos_slvt l=20n nfin=48}
C {lab_pin.sym} 420 1570 0 0 {name=l197 lab=refd_inj}
C {lab_pin.sym} 380 1600 0 0 {name=l198 lab=ref_inj}
C {lab_pin.sym} 420 1630 0 0 {name=l199 lab=rpi_ps}
C {lab_pin.sym} 420 1600 0 0 {name=l200 lab=vdd}
T {48 fins so the starve pair sets the edge} 430 1635 0 0 0.12 0.12 {}
C {nfet.sym} 800 1600 0 0 {name=Nrpin model=nmos_slvt l=20n nfin=48}
C {lab_pin.sym} 820 1570 0 0 {name=l201 lab=rpi_nx}
C {lab_pin.sym} 780 1600 0 0 {name=l202 lab=ref_inj}
C {lab_pin.sym} 820 1630 0 0 {name=l203 lab=rpi_ns}
C {lab_pin.sym} 820 1600 0 0 {name=l204 lab=vss}
T {48 fins so the starve pair sets the edge} 830 1635 0 0 0.12 0.12 {}
C {nfet.sym} 1200 1600 0 0 {name=Nrpins2 model=nmos_slvt l=20n nfin=24}
C {lab_pin.sym} 1220 1570 0 0 {name=l205 lab=rpi_ns}
C {lab_pin.sym} 1180 1600 0 0 {name=l206 lab=nbias}
C {lab_pin.sym} 1220 1630 0 0 {name=l207 lab=rpi_nm}
C {lab_pin.sym} 1220 1600 0 0 {name=l208 lab=vss}
T {24 of 24 fins match the pmos starve current} 1230 1635 0 0 0.12 0.12 {}
C {nfet.sym} 1600 1600 0 0 {name=Nrpins1 model=nmos_slvt l=20n nfin=24}
C {lab_pin.sym} 1620 1570 0 0 {name=l209 lab=rpi_nm}
C {lab_pin.sym} 1580 1600 0 0 {name=l210 lab=nbias}
C {lab_pin.sym} 1620 1630 0 0 {name=l211 lab=vss}
C {lab_pin.sym} 1620 1600 0 0 {name=l212 lab=vss}
T {series pair against flicker} 1630 1635 0 0 0.12 0.12 {}
C {pfet.sym} 2000 1600 0 0 {name=Nrppps1 model=pmos_slvt l=20n nfin=80}
C {lab_pin.sym} 2020 1570 0 0 {name=l213 lab=rpp_pm}
C {lab_pin.sym} 1980 1600 0 0 {name=l214 lab=isum}
C {lab_pin.sym} 2020 1630 0 0 {name=l215 lab=vdd}
C {lab_pin.sym} 2020 1600 0 0 {name=l216 lab=vdd}
T {80 and 24 fins, 1.4 times a ring stage for the heavier replica load, so refd falls like ph5} 2030 1635 0 0 0.12 0.12 {}
C {pfet.sym} 0 1800 0 0 {name=Nrppps2 model=pmos_slvt l=20n nfin=80}
C {lab_pin.sym} 20 1770 0 0 {name=l217 lab=rpp_ps}
C {lab_pin.sym} -20 1800 0 0 {name=l218 lab=isum}
C {lab_pin.sym} 20 1830 0 0 {name=l219 lab=rpp_pm}
C {lab_pin.sym} 20 1800 0 0 {name=l220 lab=vdd}
T {series pair against flicker} 30 1835 0 0 0.12 0.12 {}
C {pfet.sym} 400 1800 0 0 {name=Nrppp model=pmos_slvt l=20n nfin=48}
C {lab_pin.sym} 420 1770 0 0 {name=l221 lab=refd}
C {lab_pin.sym} 380 1800 0 0 {name=l222 lab=ref_pfd}
C {lab_pin.sym} 420 1830 0 0 {name=l223 lab=rpp_ps}
C {lab_pin.sym} 420 1800 0 0 {name=l224 lab=vdd}
T {48 fins so the starve pair sets the edge} 430 1835 0 0 0.12 0.12 {}
C {nfet.sym} 800 1800 0 0 {name=Nrppn model=nmos_slvt l=20n nfin=48}
C {lab_pin.sym} 820 1770 0 0 {name=l225 lab=rpp_nx}
C {lab_pin.sym} 780 1800 0 0 {name=l226 lab=ref_pfd}
C {lab_pin.sym} 820 1830 0 0 {name=l227 lab=rpp_ns}
C {lab_pin.sym} 820 1800 0 0 {name=l228 lab=vss}
T {48 fins so the starve pair sets the edge} 830 1835 0 0 0.12 0.12 {}
C {nfet.sym} 1200 1800 0 0 {name=Nrppns2 model=nmos_slvt l=20n nfin=24}
C {lab_pin.sym} 1220 1770 0 0 {name=l229 lab=rpp_ns}
C {lab_pin.sym} 1180 1800 0 0 {name=l230 lab=nbias}
C {lab_pin.sym} 1220 1830 0 0 {name=l231 lab=rpp_nm}
C {lab_pin.sym} 1220 1800 0 0 {name=l232 lab=vss}
T {24 of 24 fins match the pmos starve current} 1230 1835 0 0 0.12 0.12 {}
C {nfet.sym} 1600 1800 0 0 {name=Nrppns1 model=nmos_slvt l=20n nfin=24}
C {lab_pin.sym} 1620 1770 0 0 {name=l233 lab=rpp_nm}
C {lab_pin.sym} 1580 1800 0 0 {name=l234 lab=nbias}
C {lab_pin.sym} 1620 1830 0 0 {name=l235 lab=vss}
C {lab_pin.sym} 1620 1800 0 0 {name=l236 lab=vss}
T {series pair against flicker} 1630 1835 0 0 0.12 0.12 {}
C {pfet.sym} 2000 1800 0 0 {name=Ndmp model=pmos_slvt l=20n nfin=48}
C {lab_pin.sym} 2020 1770 0 0 {name=l237 lab=dummy}
C {lab_pin.sym} 1980 1800 0 0 {name=l238 lab=refd}
C {lab_pin.sym} 2020 1830 0 0 {name=l239 lab=vdd}
C {lab_pin.sym} 2020 1800 0 0 {name=l240 lab=vdd}
T {48 fins, with the div nor and its route refd falls with refd_inj} 2030 1835 0 0 0.12 0.12 {}
C {nfet.sym} 0 2000 0 0 {name=Ndmn model=nmos_slvt l=20n nfin=48}
C {lab_pin.sym} 20 1970 0 0 {name=l241 lab=dummy}
C {lab_pin.sym} -20 2000 0 0 {name=l242 lab=refd}
C {lab_pin.sym} 20 2030 0 0 {name=l243 lab=vss}
C {lab_pin.sym} 20 2000 0 0 {name=l244 lab=vss}
T {48 fins, with the div nor and its route refd falls with refd_inj} 30 2035 0 0 0.12 0.12 {}
C {pfet.sym} 400 2000 0 0 {name=Nrpig model=pmos_slvt l=20n nfin=48}
C {lab_pin.sym} 420 1970 0 0 {name=l601 lab=refd_inj}
C {lab_pin.sym} 380 2000 0 0 {name=l602 lab=ref_gate}
C {lab_pin.sym} 420 2030 0 0 {name=l603 lab=rpi_ps}
C {lab_pin.sym} 420 2000 0 0 {name=l604 lab=vdd}
T {refd_inj held high outside the sel window} 430 2035 0 0 0.12 0.12 {}
C {nfet.sym} 800 2000 0 0 {name=Nrping model=nmos_slvt l=20n nfin=48}
C {lab_pin.sym} 820 1970 0 0 {name=l605 lab=refd_inj}
C {lab_pin.sym} 780 2000 0 0 {name=l606 lab=ref_gate}
C {lab_pin.sym} 820 2030 0 0 {name=l607 lab=rpi_nx}
C {lab_pin.sym} 820 2000 0 0 {name=l608 lab=vss}
T {gate device on the output, so rpi_nx is charged from refd_inj before the edge as in the compared stage} 830 2035 0 0 0.12 0.12 {}
C {pfet.sym} 1200 2000 0 0 {name=Nrppg model=pmos_slvt l=20n nfin=48}
C {lab_pin.sym} 1220 1970 0 0 {name=l609 lab=refd}
C {lab_pin.sym} 1180 2000 0 0 {name=l610 lab=vdd}
C {lab_pin.sym} 1220 2030 0 0 {name=l611 lab=rpp_ps}
C {lab_pin.sym} 1220 2000 0 0 {name=l612 lab=vdd}
T {always off, matches the gated nand} 1230 2035 0 0 0.12 0.12 {}
C {nfet.sym} 1600 2000 0 0 {name=Nrppng model=nmos_slvt l=20n nfin=48}
C {lab_pin.sym} 1620 1970 0 0 {name=l613 lab=refd}
C {lab_pin.sym} 1580 2000 0 0 {name=l614 lab=vdd}
C {lab_pin.sym} 1620 2030 0 0 {name=l615 lab=rpp_nx}
C {lab_pin.sym} 1620 2000 0 0 {name=l616 lab=vss}
T {always on, matches the gated nand} 1630 2035 0 0 0.12 0.12 {}
C {pfet.sym} 2000 2000 0 0 {name=Ndfs model=pmos_rvt l=20n nfin=3}
C {lab_pin.sym} 2020 1970 0 0 {name=l617 lab=dfb_p}
C {lab_pin.sym} 1980 2000 0 0 {name=l618 lab=vss}
C {lab_pin.sym} 2020 2030 0 0 {name=l619 lab=vdd}
C {lab_pin.sym} 2020 2000 0 0 {name=l620 lab=vdd}
T {copy of the div fb nor on ph5} 2030 2035 0 0 0.12 0.12 {}
C {pfet.sym} 0 2200 0 0 {name=Ndfp model=pmos_rvt l=20n nfin=3}
C {lab_pin.sym} 20 2170 0 0 {name=l621 lab=dfb}
C {lab_pin.sym} -20 2200 0 0 {name=l622 lab=refd_inj}
C {lab_pin.sym} 20 2230 0 0 {name=l623 lab=dfb_p}
C {lab_pin.sym} 20 2200 0 0 {name=l624 lab=vdd}
T {copy of the div fb nor on ph5} 30 2235 0 0 0.12 0.12 {}
C {nfet.sym} 400 2200 0 0 {name=Ndfn model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 420 2170 0 0 {name=l625 lab=dfb}
C {lab_pin.sym} 380 2200 0 0 {name=l626 lab=refd_inj}
C {lab_pin.sym} 420 2230 0 0 {name=l627 lab=vss}
C {lab_pin.sym} 420 2200 0 0 {name=l628 lab=vss}
T {copy of the div fb nor on ph5} 430 2235 0 0 0.12 0.12 {}
C {nfet.sym} 800 2200 0 0 {name=Ndfm model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 820 2170 0 0 {name=l629 lab=dfb}
C {lab_pin.sym} 780 2200 0 0 {name=l630 lab=vss}
C {lab_pin.sym} 820 2230 0 0 {name=l631 lab=vss}
C {lab_pin.sym} 820 2200 0 0 {name=l632 lab=vss}
T {copy of the div fb nor on ph5} 830 2235 0 0 0.12 0.12 {}
C {pfet.sym} 1200 2200 0 0 {name=Ndop model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 1220 2170 0 0 {name=l633 lab=dob}
C {lab_pin.sym} 1180 2200 0 0 {name=l634 lab=refd_inj}
C {lab_pin.sym} 1220 2230 0 0 {name=l635 lab=vdd}
C {lab_pin.sym} 1220 2200 0 0 {name=l636 lab=vdd}
T {copy of the outbuf input on ph5} 1230 2235 0 0 0.12 0.12 {}
C {nfet.sym} 1600 2200 0 0 {name=Ndon model=nmos_rvt l=20n nfin=3}
C {lab_pin.sym} 1620 2170 0 0 {name=l637 lab=dob}
C {lab_pin.sym} 1580 2200 0 0 {name=l638 lab=refd_inj}
C {lab_pin.sym} 1620 2230 0 0 {name=l639 lab=vss}
C {lab_pin.sym} 1620 2200 0 0 {name=l640 lab=vss}
T {copy of the outbuf input on ph5} 1630 2235 0 0 0.12 0.12 {}
C {pfet.sym} 2000 2200 0 0 {name=Ndo2p model=pmos_rvt l=20n nfin=8}
C {lab_pin.sym} 2020 2170 0 0 {name=l641 lab=dob2}
C {lab_pin.sym} 1980 2200 0 0 {name=l642 lab=dob}
C {lab_pin.sym} 2020 2230 0 0 {name=l643 lab=vdd}
C {lab_pin.sym} 2020 2200 0 0 {name=l644 lab=vdd}
T {outbuf second stage as its load} 2030 2235 0 0 0.12 0.12 {}
C {nfet.sym} 0 2300 0 0 {name=Ndo2n model=nmos_rvt l=20n nfin=6}
C {lab_pin.sym} 20 2270 0 0 {name=l645 lab=dob2}
C {lab_pin.sym} -20 2300 0 0 {name=l646 lab=dob}
C {lab_pin.sym} 20 2330 0 0 {name=l647 lab=vss}
C {lab_pin.sym} 20 2300 0 0 {name=l648 lab=vss}
T {outbuf second stage as its load} 30 2335 0 0 0.12 0.12 {}
C {pfet.sym} 400 2300 0 0 {name=Nrop model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 420 2270 0 0 {name=l649 lab=rob}
C {lab_pin.sym} 380 2300 0 0 {name=l650 lab=refd}
C {lab_pin.sym} 420 2330 0 0 {name=l651 lab=vdd}
C {lab_pin.sym} 420 2300 0 0 {name=l652 lab=vdd}
T {copy of the outbuf input on ph5} 430 2335 0 0 0.12 0.12 {}
C {nfet.sym} 800 2300 0 0 {name=Nron model=nmos_rvt l=20n nfin=3}
C {lab_pin.sym} 820 2270 0 0 {name=l653 lab=rob}
C {lab_pin.sym} 780 2300 0 0 {name=l654 lab=refd}
C {lab_pin.sym} 820 2330 0 0 {name=l655 lab=vss}
C {lab_pin.sym} 820 2300 0 0 {name=l656 lab=vss}
T {copy of the outbuf input on ph5} 830 2335 0 0 0.12 0.12 {}
C {pfet.sym} 1200 2300 0 0 {name=Nro2p model=pmos_rvt l=20n nfin=8}
C {lab_pin.sym} 1220 2270 0 0 {name=l657 lab=rob2}
C {lab_pin.sym} 1180 2300 0 0 {name=l658 lab=rob}
C {lab_pin.sym} 1220 2330 0 0 {name=l659 lab=vdd}
C {lab_pin.sym} 1220 2300 0 0 {name=l660 lab=vdd}
T {outbuf second stage as its load} 1230 2335 0 0 0.12 0.12 {}
C {nfet.sym} 1600 2300 0 0 {name=Nro2n model=nmos_rvt l=20n nfin=6}
C {lab_pin.sym} 1620 2270 0 0 {name=l661 lab=rob2}
C {lab_pin.sym} 1580 2300 0 0 {name=l662 lab=rob}
C {lab_pin.sym} 1620 2330 0 0 {name=l663 lab=vss}
C {lab_pin.sym} 1620 2300 0 0 {name=l664 lab=vss}
T {outbuf second stage as its load} 1630 2335 0 0 0.12 0.12 {}
C {pfet.sym} 2000 2300 0 0 {name=Nsd1p model=pmos_slvt l=20n nfin=16}
C {lab_pin.sym} 2020 2270 0 0 {name=l665 lab=selh}
C {lab_pin.sym} 1980 2300 0 0 {name=l666 lab=selh_b}
C {lab_pin.sym} 2020 2330 0 0 {name=l667 lab=vdd}
C {lab_pin.sym} 2020 2300 0 0 {name=l668 lab=vdd}
T {16 and 12 fins drive the 96-fin reference select} 2030 2335 0 0 0.12 0.12 {}
C {nfet.sym} 0 2500 0 0 {name=Nsd1n model=nmos_slvt l=20n nfin=12}
C {lab_pin.sym} 20 2470 0 0 {name=l669 lab=selh}
C {lab_pin.sym} -20 2500 0 0 {name=l700 lab=selh_b}
C {lab_pin.sym} 20 2530 0 0 {name=l701 lab=vss}
C {lab_pin.sym} 20 2500 0 0 {name=l702 lab=vss}
T {16 and 12 fins drive the 96-fin reference select} 30 2535 0 0 0.12 0.12 {}
C {pfet.sym} 400 2500 0 0 {name=Nsd2p model=pmos_slvt l=20n nfin=8}
C {lab_pin.sym} 420 2470 0 0 {name=l703 lab=sel_d}
C {lab_pin.sym} 380 2500 0 0 {name=l704 lab=selh_b}
C {lab_pin.sym} 420 2530 0 0 {name=l705 lab=vdd}
C {lab_pin.sym} 420 2500 0 0 {name=l706 lab=vdd}
T {sel_d now drives only the ref_gate nor} 430 2535 0 0 0.12 0.12 {}
C {nfet.sym} 800 2500 0 0 {name=Nsd2n model=nmos_slvt l=20n nfin=6}
C {lab_pin.sym} 820 2470 0 0 {name=l707 lab=sel_d}
C {lab_pin.sym} 780 2500 0 0 {name=l708 lab=selh_b}
C {lab_pin.sym} 820 2530 0 0 {name=l709 lab=vss}
C {lab_pin.sym} 820 2500 0 0 {name=l710 lab=vss}
T {one stage after selh_b, so sel_d falls after the mux has let go of refd_inj} 830 2535 0 0 0.12 0.12 {}
C {wcap.sym} 0 2400 0 0 {name=C1 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 0 2370 0 0 {name=l245 lab=load_mid}
C {lab_pin.sym} 0 2430 0 0 {name=l246 lab=vss}
C {wcap.sym} 150 2400 0 0 {name=C2 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 150 2370 0 0 {name=l247 lab=nbsrc_mid}
C {lab_pin.sym} 150 2430 0 0 {name=l248 lab=vss}
C {wcap.sym} 300 2400 0 0 {name=C3 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 300 2370 0 0 {name=l249 lab=nbias}
C {lab_pin.sym} 300 2430 0 0 {name=l250 lab=vss}
C {wcap.sym} 450 2400 0 0 {name=C4 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 450 2370 0 0 {name=l251 lab=nbdio_mid}
C {lab_pin.sym} 450 2430 0 0 {name=l252 lab=vss}
C {wcap.sym} 600 2400 0 0 {name=C5 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 600 2370 0 0 {name=l253 lab=vbsrc_mid}
C {lab_pin.sym} 600 2430 0 0 {name=l254 lab=vss}
C {wcap.sym} 750 2400 0 0 {name=C6 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 750 2370 0 0 {name=l255 lab=vbn}
C {lab_pin.sym} 750 2430 0 0 {name=l256 lab=vss}
C {wcap.sym} 900 2400 0 0 {name=C7 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 900 2370 0 0 {name=l257 lab=mx_pm}
C {lab_pin.sym} 900 2430 0 0 {name=l258 lab=vss}
C {wcap.sym} 1050 2400 0 0 {name=C8 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 1050 2370 0 0 {name=l259 lab=mx_ps}
C {lab_pin.sym} 1050 2430 0 0 {name=l260 lab=vss}
C {wcap.sym} 1200 2400 0 0 {name=C9 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 1200 2370 0 0 {name=l261 lab=mx_ra}
C {lab_pin.sym} 1200 2430 0 0 {name=l262 lab=vss}
C {wcap.sym} 1350 2400 0 0 {name=C10 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 1350 2370 0 0 {name=l263 lab=mx_ia}
C {lab_pin.sym} 1350 2430 0 0 {name=l264 lab=vss}
C {wcap.sym} 1500 2400 0 0 {name=C11 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 1500 2370 0 0 {name=l265 lab=mx_rb}
C {lab_pin.sym} 1500 2430 0 0 {name=l266 lab=vss}
C {wcap.sym} 1650 2400 0 0 {name=C12 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 1650 2370 0 0 {name=l267 lab=mx_ib}
C {lab_pin.sym} 1650 2430 0 0 {name=l268 lab=vss}
C {wcap.sym} 1800 2400 0 0 {name=C13 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 1800 2370 0 0 {name=l269 lab=mx_en}
C {lab_pin.sym} 1800 2430 0 0 {name=l270 lab=vss}
C {wcap.sym} 1950 2400 0 0 {name=C14 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 1950 2370 0 0 {name=l271 lab=mx_ns}
C {lab_pin.sym} 1950 2430 0 0 {name=l272 lab=vss}
C {wcap.sym} 2100 2400 0 0 {name=C15 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 2100 2370 0 0 {name=l273 lab=mx_nm}
C {lab_pin.sym} 2100 2430 0 0 {name=l274 lab=vss}
C {wcap.sym} 2250 2400 0 0 {name=C16 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 2250 2370 0 0 {name=l275 lab=st2_pm}
C {lab_pin.sym} 2250 2430 0 0 {name=l276 lab=vss}
C {wcap.sym} 0 2550 0 0 {name=C17 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 0 2520 0 0 {name=l277 lab=st2_ps}
C {lab_pin.sym} 0 2580 0 0 {name=l278 lab=vss}
C {wcap.sym} 150 2550 0 0 {name=C18 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 150 2520 0 0 {name=l279 lab=st2_ns}
C {lab_pin.sym} 150 2580 0 0 {name=l280 lab=vss}
C {wcap.sym} 300 2550 0 0 {name=C19 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 300 2520 0 0 {name=l281 lab=st2_nm}
C {lab_pin.sym} 300 2580 0 0 {name=l282 lab=vss}
C {wcap.sym} 450 2550 0 0 {name=C20 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 450 2520 0 0 {name=l283 lab=st3_pm}
C {lab_pin.sym} 450 2580 0 0 {name=l284 lab=vss}
C {wcap.sym} 600 2550 0 0 {name=C21 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 600 2520 0 0 {name=l285 lab=st3_ps}
C {lab_pin.sym} 600 2580 0 0 {name=l286 lab=vss}
C {wcap.sym} 750 2550 0 0 {name=C22 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 750 2520 0 0 {name=l287 lab=st3_ns}
C {lab_pin.sym} 750 2580 0 0 {name=l288 lab=vss}
C {wcap.sym} 900 2550 0 0 {name=C23 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 900 2520 0 0 {name=l289 lab=st3_nm}
C {lab_pin.sym} 900 2580 0 0 {name=l290 lab=vss}
C {wcap.sym} 1050 2550 0 0 {name=C24 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 1050 2520 0 0 {name=l291 lab=st4_pm}
C {lab_pin.sym} 1050 2580 0 0 {name=l292 lab=vss}
C {wcap.sym} 1200 2550 0 0 {name=C25 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 1200 2520 0 0 {name=l293 lab=st4_ps}
C {lab_pin.sym} 1200 2580 0 0 {name=l294 lab=vss}
C {wcap.sym} 1350 2550 0 0 {name=C26 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 1350 2520 0 0 {name=l295 lab=st4_ns}
C {lab_pin.sym} 1350 2580 0 0 {name=l296 lab=vss}
C {wcap.sym} 1500 2550 0 0 {name=C27 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 1500 2520 0 0 {name=l297 lab=st4_nm}
C {lab_pin.sym} 1500 2580 0 0 {name=l298 lab=vss}
C {wcap.sym} 1650 2550 0 0 {name=C28 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 1650 2520 0 0 {name=l299 lab=st5_pm}
C {lab_pin.sym} 1650 2580 0 0 {name=l300 lab=vss}
C {wcap.sym} 1800 2550 0 0 {name=C29 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 1800 2520 0 0 {name=l301 lab=st5_ps}
C {lab_pin.sym} 1800 2580 0 0 {name=l302 lab=vss}
C {wcap.sym} 1950 2550 0 0 {name=C30 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 1950 2520 0 0 {name=l303 lab=st5_ns}
C {lab_pin.sym} 1950 2580 0 0 {name=l304 lab=vss}
C {wcap.sym} 2100 2550 0 0 {name=C31 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 2100 2520 0 0 {name=l305 lab=st5_nm}
C {lab_pin.sym} 2100 2580 0 0 {name=l306 lab=vss}
C {wcap.sym} 2250 2550 0 0 {name=C32 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 2250 2520 0 0 {name=l307 lab=rpi_pm}
C {lab_pin.sym} 2250 2580 0 0 {name=l308 lab=vss}
C {wcap.sym} 0 2700 0 0 {name=C33 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 0 2670 0 0 {name=l309 lab=rpi_ps}
C {lab_pin.sym} 0 2730 0 0 {name=l310 lab=vss}
C {wcap.sym} 150 2700 0 0 {name=C34 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 150 2670 0 0 {name=l311 lab=rpi_ns}
C {lab_pin.sym} 150 2730 0 0 {name=l312 lab=vss}
C {wcap.sym} 300 2700 0 0 {name=C35 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 300 2670 0 0 {name=l313 lab=rpi_nm}
C {lab_pin.sym} 300 2730 0 0 {name=l314 lab=vss}
C {wcap.sym} 450 2700 0 0 {name=C36 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 450 2670 0 0 {name=l315 lab=rpp_pm}
C {lab_pin.sym} 450 2730 0 0 {name=l316 lab=vss}
C {wcap.sym} 600 2700 0 0 {name=C37 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 600 2670 0 0 {name=l317 lab=rpp_ps}
C {lab_pin.sym} 600 2730 0 0 {name=l318 lab=vss}
C {wcap.sym} 750 2700 0 0 {name=C38 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 750 2670 0 0 {name=l319 lab=rpp_ns}
C {lab_pin.sym} 750 2730 0 0 {name=l320 lab=vss}
C {wcap.sym} 900 2700 0 0 {name=C39 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 900 2670 0 0 {name=l321 lab=rpp_nm}
C {lab_pin.sym} 900 2730 0 0 {name=l322 lab=vss}
C {wcap.sym} 1050 2700 0 0 {name=C40 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 1050 2670 0 0 {name=l323 lab=dummy}
C {lab_pin.sym} 1050 2730 0 0 {name=l324 lab=vss}
C {wcap.sym} 1200 2700 0 0 {name=C41 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 1200 2670 0 0 {name=l325 lab=ph1}
C {lab_pin.sym} 1200 2730 0 0 {name=l326 lab=vss}
C {wcap.sym} 1350 2700 0 0 {name=C42 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 1350 2670 0 0 {name=l327 lab=ph2}
C {lab_pin.sym} 1350 2730 0 0 {name=l328 lab=vss}
C {wcap.sym} 1500 2700 0 0 {name=C43 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 1500 2670 0 0 {name=l329 lab=ph3}
C {lab_pin.sym} 1500 2730 0 0 {name=l330 lab=vss}
C {wcap.sym} 1650 2700 0 0 {name=C44 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 1650 2670 0 0 {name=l331 lab=ph4}
C {lab_pin.sym} 1650 2730 0 0 {name=l332 lab=vss}
C {wcap.sym} 1800 2700 0 0 {name=C45 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 1800 2670 0 0 {name=l333 lab=ph5}
C {lab_pin.sym} 1800 2730 0 0 {name=l334 lab=vss}
C {wcap.sym} 1950 2700 0 0 {name=C46 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 1950 2670 0 0 {name=l335 lab=refd_inj}
C {lab_pin.sym} 1950 2730 0 0 {name=l336 lab=vss}
C {wcap.sym} 2100 2700 0 0 {name=C47 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 2100 2670 0 0 {name=l337 lab=refd}
C {lab_pin.sym} 2100 2730 0 0 {name=l338 lab=vss}
C {wcap.sym} 0 2850 0 0 {name=C48 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 0 2820 0 0 {name=l670 lab=rpi_nx}
C {lab_pin.sym} 0 2880 0 0 {name=l671 lab=vss}
C {wcap.sym} 150 2850 0 0 {name=C49 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 150 2820 0 0 {name=l672 lab=rpp_nx}
C {lab_pin.sym} 150 2880 0 0 {name=l673 lab=vss}
C {wcap.sym} 300 2850 0 0 {name=C50 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 300 2820 0 0 {name=l674 lab=dfb_p}
C {lab_pin.sym} 300 2880 0 0 {name=l675 lab=vss}
C {wcap.sym} 450 2850 0 0 {name=C51 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 450 2820 0 0 {name=l676 lab=dfb}
C {lab_pin.sym} 450 2880 0 0 {name=l677 lab=vss}
C {wcap.sym} 600 2850 0 0 {name=C52 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 600 2820 0 0 {name=l678 lab=dob}
C {lab_pin.sym} 600 2880 0 0 {name=l679 lab=vss}
C {wcap.sym} 750 2850 0 0 {name=C53 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 750 2820 0 0 {name=l680 lab=dob2}
C {lab_pin.sym} 750 2880 0 0 {name=l681 lab=vss}
C {wcap.sym} 900 2850 0 0 {name=C54 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 900 2820 0 0 {name=l682 lab=rob}
C {lab_pin.sym} 900 2880 0 0 {name=l683 lab=vss}
C {wcap.sym} 1050 2850 0 0 {name=C55 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 1050 2820 0 0 {name=l684 lab=rob2}
C {lab_pin.sym} 1050 2880 0 0 {name=l685 lab=vss}
C {wcap.sym} 1200 2850 0 0 {name=C56 value="\{0.5f*wscale*cscale\}"}
C {lab_pin.sym} 1200 2820 0 0 {name=l690 lab=refd_inj}
C {lab_pin.sym} 1200 2880 0 0 {name=l691 lab=vss}
T {the ph5 route that refd_inj lacks} 1210 2885 0 0 0.12 0.12 {}
C {wcap.sym} 1500 2850 0 0 {name=C58 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 1500 2820 0 0 {name=l711 lab=selh}
C {lab_pin.sym} 1500 2880 0 0 {name=l712 lab=vss}
C {wcap.sym} 1650 2850 0 0 {name=C59 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 1650 2820 0 0 {name=l713 lab=sel_d}
C {lab_pin.sym} 1650 2880 0 0 {name=l714 lab=vss}
C {wcap.sym} 1350 2850 0 0 {name=C57 value="\{1.0f*wscale*cscale\}"}
C {lab_pin.sym} 1350 2820 0 0 {name=l692 lab=dfb}
C {lab_pin.sym} 1350 2880 0 0 {name=l693 lab=vss}
T {the fb route} 1360 2885 0 0 0.12 0.12 {}
C {pfet.sym} 0 3800 0 0 {name=Nhsp model=pmos_slvt l=20n nfin=32}
C {lab_pin.sym} 20 3770 0 0 {name=l801 lab=hold_p}
C {lab_pin.sym} -20 3800 0 0 {name=l802 lab=sel}
C {lab_pin.sym} 20 3830 0 0 {name=l803 lab=vdd}
C {lab_pin.sym} 20 3800 0 0 {name=l804 lab=vdd}
T {selh_b falls one stage after sel opens} 30 3835 0 0 0.12 0.12 {}
C {pfet.sym} 400 3800 0 0 {name=Nh5p model=pmos_slvt l=20n nfin=24}
C {lab_pin.sym} 420 3770 0 0 {name=l805 lab=selh_b}
C {lab_pin.sym} 380 3800 0 0 {name=l806 lab=ph5}
C {lab_pin.sym} 420 3830 0 0 {name=l807 lab=hold_p}
C {lab_pin.sym} 420 3800 0 0 {name=l808 lab=vdd}
T {releases the mux once ph5 is low} 430 3835 0 0 0.12 0.12 {}
C {pfet.sym} 800 3800 0 0 {name=Nhhp model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 820 3770 0 0 {name=l809 lab=selh_b}
C {lab_pin.sym} 780 3800 0 0 {name=l810 lab=selh}
C {lab_pin.sym} 820 3830 0 0 {name=l811 lab=hold_p}
C {lab_pin.sym} 820 3800 0 0 {name=l812 lab=vdd}
T {keeps selh_b high between windows} 830 3835 0 0 0.12 0.12 {}
C {nfet.sym} 1200 3800 0 0 {name=Nhsn model=nmos_slvt l=20n nfin=16}
C {lab_pin.sym} 1220 3770 0 0 {name=l813 lab=selh_b}
C {lab_pin.sym} 1180 3800 0 0 {name=l814 lab=sel}
C {lab_pin.sym} 1220 3830 0 0 {name=l815 lab=vss}
C {lab_pin.sym} 1220 3800 0 0 {name=l816 lab=vss}
T {selh_b falls one stage after sel opens} 1230 3835 0 0 0.12 0.12 {}
C {nfet.sym} 1600 3800 0 0 {name=Nhhn model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1620 3770 0 0 {name=l817 lab=selh_b}
C {lab_pin.sym} 1580 3800 0 0 {name=l818 lab=selh}
C {lab_pin.sym} 1620 3830 0 0 {name=l819 lab=hold_n}
C {lab_pin.sym} 1620 3800 0 0 {name=l820 lab=vss}
T {holds the reference branch while ph5 is high} 1630 3835 0 0 0.12 0.12 {}
C {nfet.sym} 2000 3800 0 0 {name=Nh5n model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 2020 3770 0 0 {name=l821 lab=hold_n}
C {lab_pin.sym} 1980 3800 0 0 {name=l822 lab=ph5}
C {lab_pin.sym} 2020 3830 0 0 {name=l823 lab=hold_e}
C {lab_pin.sym} 2020 3800 0 0 {name=l824 lab=vss}
T {holds the reference branch while ph5 is high} 2030 3835 0 0 0.12 0.12 {}
C {pfet.sym} 0 4000 0 0 {name=Nsbp model=pmos_slvt l=20n nfin=96}
C {lab_pin.sym} 20 3970 0 0 {name=l825 lab=sbd}
C {lab_pin.sym} -20 4000 0 0 {name=l826 lab=sel_b}
C {lab_pin.sym} 20 4030 0 0 {name=l827 lab=vdd}
C {lab_pin.sym} 20 4000 0 0 {name=l828 lab=vdd}
T {keeps the div sel_b load of the mux} 30 4035 0 0 0.12 0.12 {}
C {nfet.sym} 400 4000 0 0 {name=Nsbn model=nmos_slvt l=20n nfin=96}
C {lab_pin.sym} 420 3970 0 0 {name=l829 lab=sbd}
C {lab_pin.sym} 380 4000 0 0 {name=l830 lab=sel_b}
C {lab_pin.sym} 420 4030 0 0 {name=l831 lab=vss}
C {lab_pin.sym} 420 4000 0 0 {name=l832 lab=vss}
T {keeps the div sel_b load of the mux} 430 4035 0 0 0.12 0.12 {}
C {pfet.sym} 800 4000 0 0 {name=Nhcip model=pmos_slvt l=20n nfin=24}
C {lab_pin.sym} 820 3970 0 0 {name=l833 lab=hcid}
C {lab_pin.sym} 780 4000 0 0 {name=l834 lab=refd_inj}
C {lab_pin.sym} 820 4030 0 0 {name=l835 lab=vdd}
C {lab_pin.sym} 820 4000 0 0 {name=l836 lab=vdd}
T {copy of the hold gate on ph5} 830 4035 0 0 0.12 0.12 {}
C {nfet.sym} 1200 4000 0 0 {name=Nhcin model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1220 3970 0 0 {name=l837 lab=hcid}
C {lab_pin.sym} 1180 4000 0 0 {name=l838 lab=refd_inj}
C {lab_pin.sym} 1220 4030 0 0 {name=l839 lab=vss}
C {lab_pin.sym} 1220 4000 0 0 {name=l840 lab=vss}
T {copy of the hold gate on ph5} 1230 4035 0 0 0.12 0.12 {}
C {pfet.sym} 1600 4000 0 0 {name=Nhcrp model=pmos_slvt l=20n nfin=24}
C {lab_pin.sym} 1620 3970 0 0 {name=l841 lab=hcrd}
C {lab_pin.sym} 1580 4000 0 0 {name=l842 lab=refd}
C {lab_pin.sym} 1620 4030 0 0 {name=l843 lab=vdd}
C {lab_pin.sym} 1620 4000 0 0 {name=l844 lab=vdd}
T {copy of the hold gate on ph5} 1630 4035 0 0 0.12 0.12 {}
C {nfet.sym} 2000 4000 0 0 {name=Nhcrn model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 2020 3970 0 0 {name=l845 lab=hcrd}
C {lab_pin.sym} 1980 4000 0 0 {name=l846 lab=refd}
C {lab_pin.sym} 2020 4030 0 0 {name=l847 lab=vss}
C {lab_pin.sym} 2020 4000 0 0 {name=l848 lab=vss}
T {copy of the hold gate on ph5} 2030 4035 0 0 0.12 0.12 {}
C {nfet.sym} 0 4700 0 0 {name=Nhen model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 20 4670 0 0 {name=l951 lab=hold_e}
C {lab_pin.sym} -20 4700 0 0 {name=l952 lab=en_l}
C {lab_pin.sym} 20 4730 0 0 {name=l953 lab=vss}
C {lab_pin.sym} 20 4700 0 0 {name=l954 lab=vss}
T {no hold while the ring is stopped} 30 4735 0 0 0.12 0.12 {}
C {pfet.sym} 400 4700 0 0 {name=Nhep model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 420 4670 0 0 {name=l955 lab=selh_b}
C {lab_pin.sym} 380 4700 0 0 {name=l956 lab=en_l}
C {lab_pin.sym} 420 4730 0 0 {name=l957 lab=vdd}
C {lab_pin.sym} 420 4700 0 0 {name=l958 lab=vdd}
T {clears the hold while the ring is stopped} 430 4735 0 0 0.12 0.12 {}
C {iopin.sym} -400 3000 0 0 {name=p1 lab=isum}
C {ipin.sym} -400 3040 0 0 {name=p2 lab=ref_inj}
C {ipin.sym} -400 3080 0 0 {name=p3 lab=ref_pfd}
C {ipin.sym} -400 3120 0 0 {name=p4 lab=sel}
C {ipin.sym} -400 3160 0 0 {name=p5 lab=sel_b}
C {ipin.sym} -400 3200 0 0 {name=p6 lab=en}
C {iopin.sym} -400 3240 0 0 {name=p7 lab=vbn}
C {opin.sym} -400 3280 0 0 {name=p8 lab=ph1}
C {opin.sym} -400 3320 0 0 {name=p9 lab=ph2}
C {opin.sym} -400 3360 0 0 {name=p10 lab=ph3}
C {opin.sym} -400 3400 0 0 {name=p11 lab=ph4}
C {opin.sym} -400 3440 0 0 {name=p12 lab=ph5}
C {opin.sym} -400 3480 0 0 {name=p13 lab=refd}
C {iopin.sym} -400 3520 0 0 {name=p14 lab=vdd}
C {iopin.sym} -400 3560 0 0 {name=p15 lab=vss}
C {pfet.sym} 0 5000 0 0 {name=Nopp1 model=pmos_slvt l=20n nfin=16}
C {lab_pin.sym} 20 4970 0 0 {name=l2201 lab=open_mid}
C {lab_pin.sym} -20 5000 0 0 {name=l2202 lab=sel}
C {lab_pin.sym} 20 5030 0 0 {name=l2203 lab=vdd}
C {lab_pin.sym} 20 5000 0 0 {name=l2204 lab=vdd}
T {sel opens the gate two stages after the divider} 30 5035 0 0 0.12 0.12 {}
C {pfet.sym} 0 5200 0 0 {name=Nopp2 model=pmos_slvt l=20n nfin=16}
C {lab_pin.sym} 20 5170 0 0 {name=l2205 lab=open_b}
C {lab_pin.sym} -20 5200 0 0 {name=l2206 lab=sel_d}
C {lab_pin.sym} 20 5230 0 0 {name=l2207 lab=open_mid}
C {lab_pin.sym} 20 5200 0 0 {name=l2208 lab=vdd}
T {sel_d holds it open until the mux has let go} 30 5235 0 0 0.12 0.12 {}
C {nfet.sym} 0 5500 0 0 {name=Nopn1 model=nmos_slvt l=20n nfin=16}
C {lab_pin.sym} 20 5470 0 0 {name=l2209 lab=open_b}
C {lab_pin.sym} -20 5500 0 0 {name=l2210 lab=sel}
C {lab_pin.sym} 20 5530 0 0 {name=l2211 lab=vss}
C {lab_pin.sym} 20 5500 0 0 {name=l2212 lab=vss}
C {nfet.sym} 400 5500 0 0 {name=Nopn2 model=nmos_slvt l=20n nfin=16}
C {lab_pin.sym} 420 5470 0 0 {name=l2213 lab=open_b}
C {lab_pin.sym} 380 5500 0 0 {name=l2214 lab=sel_d}
C {lab_pin.sym} 420 5530 0 0 {name=l2215 lab=vss}
C {lab_pin.sym} 420 5500 0 0 {name=l2216 lab=vss}
C {pfet.sym} 800 5100 0 0 {name=Ngtp model=pmos_slvt l=20n nfin=48}
C {lab_pin.sym} 820 5070 0 0 {name=l2217 lab=ref_gate}
C {lab_pin.sym} 780 5100 0 0 {name=l2218 lab=open_b}
C {lab_pin.sym} 820 5130 0 0 {name=l2219 lab=vdd}
C {lab_pin.sym} 820 5100 0 0 {name=l2220 lab=vdd}
T {fanout of two into the 96 gate fins of the nand} 830 5135 0 0 0.12 0.12 {}
C {nfet.sym} 800 5500 0 0 {name=Ngtn model=nmos_slvt l=20n nfin=24}
C {lab_pin.sym} 820 5470 0 0 {name=l2221 lab=ref_gate}
C {lab_pin.sym} 780 5500 0 0 {name=l2222 lab=open_b}
C {lab_pin.sym} 820 5530 0 0 {name=l2223 lab=vss}
C {lab_pin.sym} 820 5500 0 0 {name=l2224 lab=vss}
T {ref_gate follows sel, not sel_d, so at ss it is high before the reference edge arrives} 0 4900 0 0 0.15 0.15 {}
C {wcap.sym} 1200 5300 0 0 {name=C60 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 1200 5270 0 0 {name=l2225 lab=open_mid}
C {lab_pin.sym} 1200 5330 0 0 {name=l2226 lab=vss}
C {wcap.sym} 1350 5300 0 0 {name=C61 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 1350 5270 0 0 {name=l2227 lab=open_b}
C {lab_pin.sym} 1350 5330 0 0 {name=l2228 lab=vss}
C {wcap.sym} 1500 5300 0 0 {name=C62 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 1500 5270 0 0 {name=l2229 lab=ref_gate}
C {lab_pin.sym} 1500 5330 0 0 {name=l2230 lab=vss}
C {pfet.sym} 0 5800 0 0 {name=Nenbp model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 20 5770 0 0 {name=l2231 lab=en_b}
C {lab_pin.sym} -20 5800 0 0 {name=l2232 lab=en}
C {lab_pin.sym} 20 5830 0 0 {name=l2233 lab=vdd}
C {lab_pin.sym} 20 5800 0 0 {name=l2234 lab=vdd}
T {a light load for the logic's inverter} 30 5835 0 0 0.12 0.12 {}
C {nfet.sym} 400 5800 0 0 {name=Nenbn model=nmos_slvt l=20n nfin=3}
C {lab_pin.sym} 420 5770 0 0 {name=l2235 lab=en_b}
C {lab_pin.sym} 380 5800 0 0 {name=l2236 lab=en}
C {lab_pin.sym} 420 5830 0 0 {name=l2237 lab=vss}
C {lab_pin.sym} 420 5800 0 0 {name=l2238 lab=vss}
T {first stage of the local enable buffer} 430 5835 0 0 0.12 0.12 {}
C {pfet.sym} 800 5800 0 0 {name=Nenlp model=pmos_slvt l=20n nfin=24}
C {lab_pin.sym} 820 5770 0 0 {name=l2239 lab=en_l}
C {lab_pin.sym} 780 5800 0 0 {name=l2240 lab=en_b}
C {lab_pin.sym} 820 5830 0 0 {name=l2241 lab=vdd}
C {lab_pin.sym} 820 5800 0 0 {name=l2242 lab=vdd}
T {holds en_l within 30 mv as mx_en swings} 830 5835 0 0 0.12 0.12 {}
C {nfet.sym} 1200 5800 0 0 {name=Nenln model=nmos_slvt l=20n nfin=16}
C {lab_pin.sym} 1220 5770 0 0 {name=l2243 lab=en_l}
C {lab_pin.sym} 1180 5800 0 0 {name=l2244 lab=en_b}
C {lab_pin.sym} 1220 5830 0 0 {name=l2245 lab=vss}
C {lab_pin.sym} 1220 5800 0 0 {name=l2246 lab=vss}
T {drives the 192-fin run switch} 1230 5835 0 0 0.12 0.12 {}
C {wcap.sym} 1600 5800 0 0 {name=C63 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 1600 5770 0 0 {name=l2247 lab=en_b}
C {lab_pin.sym} 1600 5830 0 0 {name=l2248 lab=vss}
C {wcap.sym} 1750 5800 0 0 {name=C64 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 1750 5770 0 0 {name=l2249 lab=en_l}
C {lab_pin.sym} 1750 5830 0 0 {name=l2250 lab=vss}
T {The run switch Nmxen couples every mx_en swing into its gate. Driven straight from the logic's INVx1, en moved from 0.64 to 0.85 V and slowed the ring by 2.5 %, so the enable passes a local buffer.} 0 5880 0 0 0.12 0.12 {}
