v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {pfet.sym} 0 0 0 0 {name=Nrefpre model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=xref}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ref}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {2 fins, precharge has half a reference period} -60 50 0 0 0.2 0.2 {}
C {pfet.sym} 400 0 0 0 {name=Nrefprer model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=aref}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=reset}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=xref}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vdd}
T {2 fins, in series with the precharge device} 340 50 0 0 0.2 0.2 {}
C {nfet.sym} 800 0 0 0 {name=Nrefclr model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=aref}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=reset}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vss}
T {4 fins low vt, first stage of the reset loop} 740 50 0 0 0.2 0.2 {}
C {pfet.sym} 1200 0 0 0 {name=Nrefrise model=pmos_slvt l=20n nfin=6}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=bref}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=aref}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vdd}
T {6 fins low vt, second stage of the reset loop} 1140 50 0 0 0.2 0.2 {}
C {nfet.sym} 1600 0 0 0 {name=Nrefeva model=nmos_slvt l=20n nfin=3}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=bref}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=ref}
C {lab_pin.sym} 1620 30 0 0 {name=l19 lab=yref}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=vss}
T {3 fins low vt, fast set on the clock edge} 1540 50 0 0 0.2 0.2 {}
C {nfet.sym} 2000 0 0 0 {name=Nrefevb model=nmos_slvt l=20n nfin=3}
C {lab_pin.sym} 2020 -30 0 0 {name=l21 lab=yref}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=aref}
C {lab_pin.sym} 2020 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 2020 0 0 0 {name=l24 lab=vss}
T {3 fins low vt, fast set on the clock edge} 1940 50 0 0 0.2 0.2 {}
C {pfet.sym} 2400 0 0 0 {name=Nfbpre model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 2420 -30 0 0 {name=l25 lab=xfb}
C {lab_pin.sym} 2380 0 0 0 {name=l26 lab=fb}
C {lab_pin.sym} 2420 30 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 2420 0 0 0 {name=l28 lab=vdd}
T {2 fins, precharge has half a reference period} 2340 50 0 0 0.2 0.2 {}
C {pfet.sym} 2800 0 0 0 {name=Nfbprer model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 2820 -30 0 0 {name=l29 lab=afb}
C {lab_pin.sym} 2780 0 0 0 {name=l30 lab=reset}
C {lab_pin.sym} 2820 30 0 0 {name=l31 lab=xfb}
C {lab_pin.sym} 2820 0 0 0 {name=l32 lab=vdd}
T {2 fins, in series with the precharge device} 2740 50 0 0 0.2 0.2 {}
C {nfet.sym} 0 300 0 0 {name=Nfbclr model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 20 270 0 0 {name=l33 lab=afb}
C {lab_pin.sym} -20 300 0 0 {name=l34 lab=reset}
C {lab_pin.sym} 20 330 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l36 lab=vss}
T {4 fins low vt, first stage of the reset loop} -60 350 0 0 0.2 0.2 {}
C {pfet.sym} 400 300 0 0 {name=Nfbrise model=pmos_slvt l=20n nfin=6}
C {lab_pin.sym} 420 270 0 0 {name=l37 lab=bfb}
C {lab_pin.sym} 380 300 0 0 {name=l38 lab=afb}
C {lab_pin.sym} 420 330 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 420 300 0 0 {name=l40 lab=vdd}
T {6 fins low vt, second stage of the reset loop} 340 350 0 0 0.2 0.2 {}
C {nfet.sym} 800 300 0 0 {name=Nfbeva model=nmos_slvt l=20n nfin=3}
C {lab_pin.sym} 820 270 0 0 {name=l41 lab=bfb}
C {lab_pin.sym} 780 300 0 0 {name=l42 lab=fb}
C {lab_pin.sym} 820 330 0 0 {name=l43 lab=yfb}
C {lab_pin.sym} 820 300 0 0 {name=l44 lab=vss}
T {3 fins low vt, fast set on the clock edge} 740 350 0 0 0.2 0.2 {}
C {nfet.sym} 1200 300 0 0 {name=Nfbevb model=nmos_slvt l=20n nfin=3}
C {lab_pin.sym} 1220 270 0 0 {name=l45 lab=yfb}
C {lab_pin.sym} 1180 300 0 0 {name=l46 lab=afb}
C {lab_pin.sym} 1220 330 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1220 300 0 0 {name=l48 lab=vss}
T {3 fins low vt, fast set on the clock edge} 1140 350 0 0 0.2 0.2 {}
C {nfet.sym} 1600 300 0 0 {name=Nuppn model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1620 270 0 0 {name=l49 lab=upm1}
C {lab_pin.sym} 1580 300 0 0 {name=l50 lab=vdd}
C {lab_pin.sym} 1620 330 0 0 {name=l51 lab=bref}
C {lab_pin.sym} 1620 300 0 0 {name=l52 lab=vss}
T {always-on pass pair stands for one inverter delay} 1540 350 0 0 0.2 0.2 {}
C {pfet.sym} 2000 300 0 0 {name=Nuppp model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 2020 270 0 0 {name=l53 lab=upm1}
C {lab_pin.sym} 1980 300 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 2020 330 0 0 {name=l55 lab=bref}
C {lab_pin.sym} 2020 300 0 0 {name=l56 lab=vdd}
T {always-on pass pair stands for one inverter delay} 1940 350 0 0 0.2 0.2 {}
C {nfet.sym} 2400 300 0 0 {name=Nupn model=nmos_rvt l=20n nfin=3}
C {lab_pin.sym} 2420 270 0 0 {name=l57 lab=up}
C {lab_pin.sym} 2380 300 0 0 {name=l58 lab=upm1}
C {lab_pin.sym} 2420 330 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 2420 300 0 0 {name=l60 lab=vss}
T {3 fins drive the pump and the comparator} 2340 350 0 0 0.2 0.2 {}
C {pfet.sym} 2800 300 0 0 {name=Nupp model=pmos_rvt l=20n nfin=3}
C {lab_pin.sym} 2820 270 0 0 {name=l61 lab=up}
C {lab_pin.sym} 2780 300 0 0 {name=l62 lab=upm1}
C {lab_pin.sym} 2820 330 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 2820 300 0 0 {name=l64 lab=vdd}
T {3 fins drive the pump and the comparator} 2740 350 0 0 0.2 0.2 {}
C {nfet.sym} 0 600 0 0 {name=Nupin model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 570 0 0 {name=l65 lab=upm2}
C {lab_pin.sym} -20 600 0 0 {name=l66 lab=bref}
C {lab_pin.sym} 20 630 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l68 lab=vss}
T {2 fins, first stage of the complement} -60 650 0 0 0.2 0.2 {}
C {pfet.sym} 400 600 0 0 {name=Nupip model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 420 570 0 0 {name=l69 lab=upm2}
C {lab_pin.sym} 380 600 0 0 {name=l70 lab=bref}
C {lab_pin.sym} 420 630 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 420 600 0 0 {name=l72 lab=vdd}
T {2 fins, first stage of the complement} 340 650 0 0 0.2 0.2 {}
C {nfet.sym} 800 600 0 0 {name=Nup_bn model=nmos_rvt l=20n nfin=6}
C {lab_pin.sym} 820 570 0 0 {name=l73 lab=up_b}
C {lab_pin.sym} 780 600 0 0 {name=l74 lab=upm2}
C {lab_pin.sym} 820 630 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 820 600 0 0 {name=l76 lab=vss}
T {6 fins drive the pump and the comparator} 740 650 0 0 0.2 0.2 {}
C {pfet.sym} 1200 600 0 0 {name=Nup_bp model=pmos_rvt l=20n nfin=6}
C {lab_pin.sym} 1220 570 0 0 {name=l77 lab=up_b}
C {lab_pin.sym} 1180 600 0 0 {name=l78 lab=upm2}
C {lab_pin.sym} 1220 630 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 1220 600 0 0 {name=l80 lab=vdd}
T {6 fins drive the pump and the comparator} 1140 650 0 0 0.2 0.2 {}
C {nfet.sym} 1600 600 0 0 {name=Ndnpn model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1620 570 0 0 {name=l81 lab=dnm1}
C {lab_pin.sym} 1580 600 0 0 {name=l82 lab=vdd}
C {lab_pin.sym} 1620 630 0 0 {name=l83 lab=bfb}
C {lab_pin.sym} 1620 600 0 0 {name=l84 lab=vss}
T {always-on pass pair stands for one inverter delay} 1540 650 0 0 0.2 0.2 {}
C {pfet.sym} 2000 600 0 0 {name=Ndnpp model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 2020 570 0 0 {name=l85 lab=dnm1}
C {lab_pin.sym} 1980 600 0 0 {name=l86 lab=vss}
C {lab_pin.sym} 2020 630 0 0 {name=l87 lab=bfb}
C {lab_pin.sym} 2020 600 0 0 {name=l88 lab=vdd}
T {always-on pass pair stands for one inverter delay} 1940 650 0 0 0.2 0.2 {}
C {nfet.sym} 2400 600 0 0 {name=Ndnn model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 2420 570 0 0 {name=l89 lab=dn}
C {lab_pin.sym} 2380 600 0 0 {name=l90 lab=dnm1}
C {lab_pin.sym} 2420 630 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 2420 600 0 0 {name=l92 lab=vss}
T {4 fins drive the pump and the comparator} 2340 650 0 0 0.2 0.2 {}
C {pfet.sym} 2800 600 0 0 {name=Ndnp model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 2820 570 0 0 {name=l93 lab=dn}
C {lab_pin.sym} 2780 600 0 0 {name=l94 lab=dnm1}
C {lab_pin.sym} 2820 630 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 2820 600 0 0 {name=l96 lab=vdd}
T {4 fins drive the pump and the comparator} 2740 650 0 0 0.2 0.2 {}
C {nfet.sym} 0 900 0 0 {name=Ndnin model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 870 0 0 {name=l97 lab=dnm2}
C {lab_pin.sym} -20 900 0 0 {name=l98 lab=bfb}
C {lab_pin.sym} 20 930 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 20 900 0 0 {name=l100 lab=vss}
T {2 fins, first stage of the complement} -60 950 0 0 0.2 0.2 {}
C {pfet.sym} 400 900 0 0 {name=Ndnip model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 420 870 0 0 {name=l101 lab=dnm2}
C {lab_pin.sym} 380 900 0 0 {name=l102 lab=bfb}
C {lab_pin.sym} 420 930 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 420 900 0 0 {name=l104 lab=vdd}
T {2 fins, first stage of the complement} 340 950 0 0 0.2 0.2 {}
C {nfet.sym} 800 900 0 0 {name=Ndn_bn model=nmos_rvt l=20n nfin=3}
C {lab_pin.sym} 820 870 0 0 {name=l105 lab=dn_b}
C {lab_pin.sym} 780 900 0 0 {name=l106 lab=dnm2}
C {lab_pin.sym} 820 930 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 820 900 0 0 {name=l108 lab=vss}
T {3 fins drive the pump and the comparator} 740 950 0 0 0.2 0.2 {}
C {pfet.sym} 1200 900 0 0 {name=Ndn_bp model=pmos_rvt l=20n nfin=3}
C {lab_pin.sym} 1220 870 0 0 {name=l109 lab=dn_b}
C {lab_pin.sym} 1180 900 0 0 {name=l110 lab=dnm2}
C {lab_pin.sym} 1220 930 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 1220 900 0 0 {name=l112 lab=vdd}
T {3 fins drive the pump and the comparator} 1140 950 0 0 0.2 0.2 {}
C {pfet.sym} 1600 900 0 0 {name=Nsetpa model=pmos_slvt l=20n nfin=8}
C {lab_pin.sym} 1620 870 0 0 {name=l113 lab=nora}
C {lab_pin.sym} 1580 900 0 0 {name=l114 lab=bref}
C {lab_pin.sym} 1620 930 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 1620 900 0 0 {name=l116 lab=vdd}
T {8 fins low vt, series pull-up starts the reset} 1540 950 0 0 0.2 0.2 {}
C {pfet.sym} 2000 900 0 0 {name=Nsetpb model=pmos_slvt l=20n nfin=8}
C {lab_pin.sym} 2020 870 0 0 {name=l117 lab=setn}
C {lab_pin.sym} 1980 900 0 0 {name=l118 lab=bfb}
C {lab_pin.sym} 2020 930 0 0 {name=l119 lab=nora}
C {lab_pin.sym} 2020 900 0 0 {name=l120 lab=vdd}
T {8 fins low vt, series pull-up starts the reset} 1940 950 0 0 0.2 0.2 {}
C {pfet.sym} 2400 900 0 0 {name=Nrstp model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2420 870 0 0 {name=l121 lab=setn}
C {lab_pin.sym} 2380 900 0 0 {name=l122 lab=rst_b}
C {lab_pin.sym} 2420 930 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 2420 900 0 0 {name=l124 lab=vdd}
T {1 fin, static clear} 2340 950 0 0 0.2 0.2 {}
C {pfet.sym} 2800 900 0 0 {name=Nclrp model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2820 870 0 0 {name=l125 lab=setn}
C {lab_pin.sym} 2780 900 0 0 {name=l126 lab=clr_b}
C {lab_pin.sym} 2820 930 0 0 {name=l127 lab=vdd}
C {lab_pin.sym} 2820 900 0 0 {name=l128 lab=vdd}
T {1 fin, clear pulse} 2740 950 0 0 0.2 0.2 {}
C {nfet.sym} 0 1200 0 0 {name=Nsetna model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 1170 0 0 {name=l129 lab=setn}
C {lab_pin.sym} -20 1200 0 0 {name=l130 lab=bref}
C {lab_pin.sym} 20 1230 0 0 {name=l131 lab=norb}
C {lab_pin.sym} 20 1200 0 0 {name=l132 lab=vss}
T {2 fins, release edge is not critical} -60 1250 0 0 0.2 0.2 {}
C {nfet.sym} 400 1200 0 0 {name=Nsetnb model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 420 1170 0 0 {name=l133 lab=setn}
C {lab_pin.sym} 380 1200 0 0 {name=l134 lab=bfb}
C {lab_pin.sym} 420 1230 0 0 {name=l135 lab=norb}
C {lab_pin.sym} 420 1200 0 0 {name=l136 lab=vss}
T {2 fins, release edge is not critical} 340 1250 0 0 0.2 0.2 {}
C {nfet.sym} 800 1200 0 0 {name=Nrstn model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 820 1170 0 0 {name=l137 lab=norb}
C {lab_pin.sym} 780 1200 0 0 {name=l138 lab=rst_b}
C {lab_pin.sym} 820 1230 0 0 {name=l139 lab=norc}
C {lab_pin.sym} 820 1200 0 0 {name=l140 lab=vss}
T {2 fins, stacked under the nor} 740 1250 0 0 0.2 0.2 {}
C {nfet.sym} 1200 1200 0 0 {name=Nclrn model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1220 1170 0 0 {name=l141 lab=norc}
C {lab_pin.sym} 1180 1200 0 0 {name=l142 lab=clr_b}
C {lab_pin.sym} 1220 1230 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 1220 1200 0 0 {name=l144 lab=vss}
T {2 fins, stacked under the nor} 1140 1250 0 0 0.2 0.2 {}
C {nfet.sym} 1600 1200 0 0 {name=Nrstin model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1620 1170 0 0 {name=l145 lab=rst_b}
C {lab_pin.sym} 1580 1200 0 0 {name=l146 lab=rst}
C {lab_pin.sym} 1620 1230 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 1620 1200 0 0 {name=l148 lab=vss}
T {1 fin, static input} 1540 1250 0 0 0.2 0.2 {}
C {pfet.sym} 2000 1200 0 0 {name=Nrstip model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2020 1170 0 0 {name=l149 lab=rst_b}
C {lab_pin.sym} 1980 1200 0 0 {name=l150 lab=rst}
C {lab_pin.sym} 2020 1230 0 0 {name=l151 lab=vdd}
C {lab_pin.sym} 2020 1200 0 0 {name=l152 lab=vdd}
T {1 fin, static input} 1940 1250 0 0 0.2 0.2 {}
C {nfet.sym} 2400 1200 0 0 {name=Nclrin model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2420 1170 0 0 {name=l153 lab=clr_b}
C {lab_pin.sym} 2380 1200 0 0 {name=l154 lab=clr}
C {lab_pin.sym} 2420 1230 0 0 {name=l155 lab=vss}
C {lab_pin.sym} 2420 1200 0 0 {name=l156 lab=vss}
T {1 fin, pulse of 30 ps or more} 2340 1250 0 0 0.2 0.2 {}
C {pfet.sym} 2800 1200 0 0 {name=Nclrip model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2820 1170 0 0 {name=l157 lab=clr_b}
C {lab_pin.sym} 2780 1200 0 0 {name=l158 lab=clr}
C {lab_pin.sym} 2820 1230 0 0 {name=l159 lab=vdd}
C {lab_pin.sym} 2820 1200 0 0 {name=l160 lab=vdd}
T {1 fin, pulse of 30 ps or more} 2740 1250 0 0 0.2 0.2 {}
T {reset delay: one stage starved by the ring bias, then an inverter} 0 1540 0 0 0.3 0.3 {}
C {pfet.sym} 0 1700 2 1 {name=Nrdp model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 1670 0 0 {name=l161 lab=vdd}
C {lab_pin.sym} -20 1700 0 0 {name=l162 lab=setn}
C {lab_pin.sym} 20 1730 0 0 {name=l163 lab=rdl}
C {lab_pin.sym} 20 1700 0 0 {name=l164 lab=vdd}
T {1 fin, release edge is not critical} -60 1750 0 0 0.2 0.2 {}
C {nfet.sym} 0 1900 0 0 {name=Nrdn model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 20 1870 0 0 {name=l165 lab=rdl}
C {lab_pin.sym} -20 1900 0 0 {name=l166 lab=setn}
C {lab_pin.sym} 20 1930 0 0 {name=l167 lab=rds}
C {lab_pin.sym} 20 1900 0 0 {name=l168 lab=vss}
T {2 fins low vt, so the starving device alone sets the fall} -60 1950 0 0 0.2 0.2 {}
C {nfet.sym} 0 2100 0 0 {name=Nrdb model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 2070 0 0 {name=l169 lab=rds}
C {lab_pin.sym} -20 2100 0 0 {name=l170 lab=vbn}
C {lab_pin.sym} 20 2130 0 0 {name=l171 lab=vss}
C {lab_pin.sym} 20 2100 0 0 {name=l172 lab=vss}
T {2 fins copy the ring's vbn diode current, so the delay follows the ring's stage delay} -60 2150 0 0 0.2 0.2 {}
C {pfet.sym} 400 1700 2 1 {name=Nrsp model=pmos_slvt l=20n nfin=12}
C {lab_pin.sym} 420 1670 0 0 {name=l173 lab=vdd}
C {lab_pin.sym} 380 1700 0 0 {name=l174 lab=rdl}
C {lab_pin.sym} 420 1730 0 0 {name=l175 lab=reset}
C {lab_pin.sym} 420 1700 0 0 {name=l176 lab=vdd}
T {12 fins low vt drive the reset gates and load rdl} 340 1750 0 0 0.2 0.2 {}
C {nfet.sym} 400 1900 0 0 {name=Nrsn model=nmos_rvt l=20n nfin=3}
C {lab_pin.sym} 420 1870 0 0 {name=l177 lab=reset}
C {lab_pin.sym} 380 1900 0 0 {name=l178 lab=rdl}
C {lab_pin.sym} 420 1930 0 0 {name=l179 lab=vss}
C {lab_pin.sym} 420 1900 0 0 {name=l180 lab=vss}
T {3 fins, part of the rdl load} 340 1950 0 0 0.2 0.2 {}
C {wcap.sym} 0 2200 0 0 {name=Cw_afb value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 0 2170 0 0 {name=l163 lab=afb}
C {lab_pin.sym} 0 2230 0 0 {name=l164 lab=vss}
C {wcap.sym} 200 2200 0 0 {name=Cw_aref value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 200 2170 0 0 {name=l165 lab=aref}
C {lab_pin.sym} 200 2230 0 0 {name=l166 lab=vss}
C {wcap.sym} 400 2200 0 0 {name=Cw_bfb value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 400 2170 0 0 {name=l167 lab=bfb}
C {lab_pin.sym} 400 2230 0 0 {name=l168 lab=vss}
C {wcap.sym} 600 2200 0 0 {name=Cw_bref value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 600 2170 0 0 {name=l169 lab=bref}
C {lab_pin.sym} 600 2230 0 0 {name=l170 lab=vss}
C {wcap.sym} 800 2200 0 0 {name=Cw_clr_b value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 800 2170 0 0 {name=l171 lab=clr_b}
C {lab_pin.sym} 800 2230 0 0 {name=l172 lab=vss}
C {wcap.sym} 1000 2200 0 0 {name=Cw_dnm1 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 1000 2170 0 0 {name=l173 lab=dnm1}
C {lab_pin.sym} 1000 2230 0 0 {name=l174 lab=vss}
C {wcap.sym} 1200 2200 0 0 {name=Cw_dnm2 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 1200 2170 0 0 {name=l175 lab=dnm2}
C {lab_pin.sym} 1200 2230 0 0 {name=l176 lab=vss}
C {wcap.sym} 1400 2200 0 0 {name=Cw_nora value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 1400 2170 0 0 {name=l177 lab=nora}
C {lab_pin.sym} 1400 2230 0 0 {name=l178 lab=vss}
C {wcap.sym} 1600 2200 0 0 {name=Cw_norb value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 1600 2170 0 0 {name=l179 lab=norb}
C {lab_pin.sym} 1600 2230 0 0 {name=l180 lab=vss}
C {wcap.sym} 1800 2200 0 0 {name=Cw_norc value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 1800 2170 0 0 {name=l181 lab=norc}
C {lab_pin.sym} 1800 2230 0 0 {name=l182 lab=vss}
C {wcap.sym} 2000 2200 0 0 {name=Cw_reset value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 2000 2170 0 0 {name=l183 lab=reset}
C {lab_pin.sym} 2000 2230 0 0 {name=l184 lab=vss}
C {wcap.sym} 2200 2200 0 0 {name=Cw_rst_b value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 2200 2170 0 0 {name=l185 lab=rst_b}
C {lab_pin.sym} 2200 2230 0 0 {name=l186 lab=vss}
C {wcap.sym} 0 2400 0 0 {name=Cw_setn value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 0 2370 0 0 {name=l187 lab=setn}
C {lab_pin.sym} 0 2430 0 0 {name=l188 lab=vss}
C {wcap.sym} 200 2400 0 0 {name=Cw_upm1 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 200 2370 0 0 {name=l189 lab=upm1}
C {lab_pin.sym} 200 2430 0 0 {name=l190 lab=vss}
C {wcap.sym} 400 2400 0 0 {name=Cw_upm2 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 400 2370 0 0 {name=l191 lab=upm2}
C {lab_pin.sym} 400 2430 0 0 {name=l192 lab=vss}
C {wcap.sym} 600 2400 0 0 {name=Cw_xfb value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 600 2370 0 0 {name=l193 lab=xfb}
C {lab_pin.sym} 600 2430 0 0 {name=l194 lab=vss}
C {wcap.sym} 800 2400 0 0 {name=Cw_xref value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 800 2370 0 0 {name=l195 lab=xref}
C {lab_pin.sym} 800 2430 0 0 {name=l196 lab=vss}
C {wcap.sym} 1000 2400 0 0 {name=Cw_yfb value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 1000 2370 0 0 {name=l197 lab=yfb}
C {lab_pin.sym} 1000 2430 0 0 {name=l198 lab=vss}
C {wcap.sym} 1400 2400 0 0 {name=Cw_rdl value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 1400 2370 0 0 {name=l201 lab=rdl}
C {lab_pin.sym} 1400 2430 0 0 {name=l202 lab=vss}
C {wcap.sym} 1600 2400 0 0 {name=Cw_rds value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 1600 2370 0 0 {name=l203 lab=rds}
C {lab_pin.sym} 1600 2430 0 0 {name=l204 lab=vss}
C {wcap.sym} 1200 2400 0 0 {name=Cw_yref value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 1200 2370 0 0 {name=l199 lab=yref}
C {lab_pin.sym} 1200 2430 0 0 {name=l200 lab=vss}
C {ipin.sym} -600 0 0 0 {name=p1 lab=ref}
C {ipin.sym} -600 60 0 0 {name=p2 lab=fb}
C {ipin.sym} -600 120 0 0 {name=p3 lab=rst}
C {ipin.sym} -600 180 0 0 {name=p4 lab=clr}
C {ipin.sym} -600 240 0 0 {name=p5 lab=vbn}
C {opin.sym} -600 300 0 0 {name=p6 lab=up}
C {opin.sym} -600 360 0 0 {name=p7 lab=up_b}
C {opin.sym} -600 420 0 0 {name=p8 lab=dn}
C {opin.sym} -600 480 0 0 {name=p9 lab=dn_b}
C {iopin.sym} -600 540 0 0 {name=p10 lab=vdd}
C {iopin.sym} -600 600 0 0 {name=p11 lab=vss}
