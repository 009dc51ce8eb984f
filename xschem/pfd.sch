v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ports} -900 -160 0 0 0.3 0.3 {}
C {ipin.sym} -800 -100 0 0 {name=p1 lab=ref}
C {ipin.sym} -800 -60 0 0 {name=p2 lab=fb}
C {ipin.sym} -800 -20 0 0 {name=p3 lab=rst}
C {ipin.sym} -800 20 0 0 {name=p4 lab=clr}
C {ipin.sym} -800 60 0 0 {name=p5 lab=vbn}
C {opin.sym} -700 -100 0 0 {name=p6 lab=up}
C {opin.sym} -700 -60 0 0 {name=p7 lab=up_b}
C {opin.sym} -700 -20 0 0 {name=p8 lab=dn}
C {opin.sym} -700 20 0 0 {name=p9 lab=dn_b}
C {iopin.sym} -700 60 0 0 {name=p10 lab=vdd}
C {iopin.sym} -700 100 0 0 {name=p11 lab=vss}
T {reference flip-flop} -60 -40 0 0 0.3 0.3 {}
T {ref rising pulls bref low, reset pulls aref low and bref back high} -60 -10 0 0 0.2 0.2 {}
C {pfet.sym} 100 100 2 1 {name=Nrefpre model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 120 70 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 120 100 2 0 {name=l2 lab=vdd}
T {2 fins, precharge has half a period} 130 110 0 0 0.15 0.15 {}
C {pfet.sym} 100 200 2 1 {name=Nrefprer model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 120 200 2 0 {name=l3 lab=vdd}
T {2 fins, blocks the precharge during reset} 130 210 0 0 0.15 0.15 {}
C {nfet.sym} 100 300 0 0 {name=Nrefclr model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 120 330 0 0 {name=l4 lab=vss}
C {lab_pin.sym} 120 300 2 0 {name=l5 lab=vss}
T {8 fins low vt, the reset's first stage} 130 310 0 0 0.15 0.15 {}
C {pfet.sym} 300 100 2 1 {name=Nrefrise model=pmos_slvt l=20n nfin=6}
C {lab_pin.sym} 320 70 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 320 100 2 0 {name=l7 lab=vdd}
T {6 fins low vt, ends the pulse} 330 110 0 0 0.15 0.15 {}
C {nfet.sym} 300 200 0 0 {name=Nrefeva model=nmos_slvt l=20n nfin=6}
C {lab_pin.sym} 320 200 2 0 {name=l8 lab=vss}
T {6 fins low vt, a fast set edge} 330 210 0 0 0.15 0.15 {}
T {so the set gate's delay barely} 330 225 0 0 0.15 0.15 {}
T {depends on the input spacing} 330 240 0 0 0.15 0.15 {}
C {nfet.sym} 300 300 0 0 {name=Nrefevb model=nmos_slvt l=20n nfin=6}
C {lab_pin.sym} 320 330 0 0 {name=l9 lab=vss}
C {lab_pin.sym} 320 300 2 0 {name=l10 lab=vss}
T {6 fins low vt, as Nrefeva} 330 310 0 0 0.15 0.15 {}
N -40 100 20 100 {lab=ref}
N 20 100 80 100 {lab=ref}
N 20 100 20 360 {lab=ref}
N 20 360 200 360 {lab=ref}
N 200 360 200 200 {lab=ref}
N 200 200 280 200 {lab=ref}
C {lab_pin.sym} -40 100 0 0 {name=l11 lab=ref}
N 60 200 80 200 {lab=reset}
N 60 200 60 250 {lab=reset}
N 60 250 60 300 {lab=reset}
N 60 300 80 300 {lab=reset}
C {lab_pin.sym} 60 250 0 0 {name=l12 lab=reset}
N 120 130 120 150 {lab=xref}
N 120 150 120 170 {lab=xref}
N 120 230 120 250 {lab=aref}
N 120 250 120 270 {lab=aref}
N 120 250 240 250 {lab=aref}
N 240 100 240 250 {lab=aref}
N 240 250 240 300 {lab=aref}
N 240 100 280 100 {lab=aref}
N 240 300 280 300 {lab=aref}
N 320 130 320 150 {lab=bref}
N 320 150 320 170 {lab=bref}
N 320 230 320 250 {lab=yref}
N 320 250 320 270 {lab=yref}
N 320 150 420 150 {lab=bref}
C {lab_pin.sym} 420 150 2 0 {name=l13 lab=bref}
T {feedback flip-flop, the same devices on fb} -60 460 0 0 0.3 0.3 {}
C {pfet.sym} 100 600 2 1 {name=Nfbpre model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 120 570 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 120 600 2 0 {name=l15 lab=vdd}
T {2 fins, precharge has half a period} 130 610 0 0 0.15 0.15 {}
C {pfet.sym} 100 700 2 1 {name=Nfbprer model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 120 700 2 0 {name=l16 lab=vdd}
T {2 fins, blocks the precharge during reset} 130 710 0 0 0.15 0.15 {}
C {nfet.sym} 100 800 0 0 {name=Nfbclr model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 120 830 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 120 800 2 0 {name=l18 lab=vss}
T {8 fins low vt, the reset's first stage} 130 810 0 0 0.15 0.15 {}
C {pfet.sym} 300 600 2 1 {name=Nfbrise model=pmos_slvt l=20n nfin=6}
C {lab_pin.sym} 320 570 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 320 600 2 0 {name=l20 lab=vdd}
T {6 fins low vt, ends the pulse} 330 610 0 0 0.15 0.15 {}
C {nfet.sym} 300 700 0 0 {name=Nfbeva model=nmos_slvt l=20n nfin=6}
C {lab_pin.sym} 320 700 2 0 {name=l21 lab=vss}
T {6 fins low vt, a fast set edge} 330 710 0 0 0.15 0.15 {}
C {nfet.sym} 300 800 0 0 {name=Nfbevb model=nmos_slvt l=20n nfin=6}
C {lab_pin.sym} 320 830 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 320 800 2 0 {name=l23 lab=vss}
T {6 fins low vt, as Nfbeva} 330 810 0 0 0.15 0.15 {}
N -40 600 20 600 {lab=fb}
N 20 600 80 600 {lab=fb}
N 20 600 20 860 {lab=fb}
N 20 860 200 860 {lab=fb}
N 200 860 200 700 {lab=fb}
N 200 700 280 700 {lab=fb}
C {lab_pin.sym} -40 600 0 0 {name=l24 lab=fb}
N 60 700 80 700 {lab=reset}
N 60 700 60 750 {lab=reset}
N 60 750 60 800 {lab=reset}
N 60 800 80 800 {lab=reset}
C {lab_pin.sym} 60 750 0 0 {name=l25 lab=reset}
N 120 630 120 650 {lab=xfb}
N 120 650 120 670 {lab=xfb}
N 120 730 120 750 {lab=afb}
N 120 750 120 770 {lab=afb}
N 120 750 240 750 {lab=afb}
N 240 600 240 750 {lab=afb}
N 240 750 240 800 {lab=afb}
N 240 600 280 600 {lab=afb}
N 240 800 280 800 {lab=afb}
N 320 630 320 650 {lab=bfb}
N 320 650 320 670 {lab=bfb}
N 320 730 320 750 {lab=yfb}
N 320 750 320 770 {lab=yfb}
N 320 650 420 650 {lab=bfb}
C {lab_pin.sym} 420 650 2 0 {name=l26 lab=bfb}
T {UP drivers: up through a pass pair that matches the inverter before up_b} 600 -40 0 0 0.3 0.3 {}
C {nfet.sym} 700 150 0 0 {name=Nuppn model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 680 150 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 720 150 2 0 {name=l28 lab=vss}
T {4 fins, always on} 620 200 0 0 0.15 0.15 {}
C {pfet.sym} 800 150 0 0 {name=Nuppp model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 780 150 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 820 150 2 0 {name=l30 lab=vdd}
T {4 fins, always on} 800 200 0 0 0.15 0.15 {}
N 640 180 720 180 {lab=bref}
N 720 180 820 180 {lab=bref}
C {lab_pin.sym} 640 180 0 0 {name=l31 lab=bref}
N 720 120 820 120 {lab=upm1}
N 820 120 880 120 {lab=upm1}
N 880 120 880 150 {lab=upm1}
N 880 150 940 150 {lab=upm1}
C {pfet.sym} 1000 100 2 1 {name=Nupp model=pmos_rvt l=20n nfin=12}
C {lab_pin.sym} 1020 70 0 0 {name=l32 lab=vdd}
C {lab_pin.sym} 1020 100 2 0 {name=l33 lab=vdd}
T {12 fins as Ndnp, so bref carries the load of bfb} 1030 110 0 0 0.15 0.15 {}
C {nfet.sym} 1000 200 0 0 {name=Nupn model=nmos_rvt l=20n nfin=12}
C {lab_pin.sym} 1020 230 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 1020 200 2 0 {name=l35 lab=vss}
T {12 fins, as Nupp} 1030 210 0 0 0.15 0.15 {}
N 940 100 980 100 {lab=upm1}
N 940 100 940 150 {lab=upm1}
N 940 150 940 200 {lab=upm1}
N 940 200 980 200 {lab=upm1}
N 1020 130 1020 150 {lab=up}
N 1020 150 1020 170 {lab=up}
N 1020 150 1120 150 {lab=up}
C {lab_pin.sym} 1120 150 2 0 {name=l36 lab=up}
C {pfet.sym} 700 350 2 1 {name=Nupip model=pmos_rvt l=20n nfin=6}
C {lab_pin.sym} 720 320 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 720 350 2 0 {name=l38 lab=vdd}
T {6 fins, so up_b keeps pace with dn through its pass pair} 730 360 0 0 0.15 0.15 {}
C {nfet.sym} 700 450 0 0 {name=Nupin model=nmos_rvt l=20n nfin=6}
C {lab_pin.sym} 720 480 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 720 450 2 0 {name=l40 lab=vss}
T {6 fins, as Nupip} 730 460 0 0 0.15 0.15 {}
N 640 400 660 400 {lab=bref}
N 660 350 660 400 {lab=bref}
N 660 400 660 450 {lab=bref}
N 660 350 680 350 {lab=bref}
N 660 450 680 450 {lab=bref}
C {lab_pin.sym} 640 400 0 0 {name=l41 lab=bref}
N 720 380 720 400 {lab=upm2}
N 720 400 720 420 {lab=upm2}
N 720 400 940 400 {lab=upm2}
C {pfet.sym} 1000 350 2 1 {name=Nup_bp model=pmos_rvt l=20n nfin=12}
C {lab_pin.sym} 1020 320 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 1020 350 2 0 {name=l43 lab=vdd}
T {12 fins, so the 16-fin UP switch sees a full pulse at ss} 1030 360 0 0 0.15 0.15 {}
C {nfet.sym} 1000 450 0 0 {name=Nup_bn model=nmos_rvt l=20n nfin=12}
C {lab_pin.sym} 1020 480 0 0 {name=l44 lab=vss}
C {lab_pin.sym} 1020 450 2 0 {name=l45 lab=vss}
T {12 fins, as Nup_bp} 1030 460 0 0 0.15 0.15 {}
N 940 350 980 350 {lab=upm2}
N 940 350 940 400 {lab=upm2}
N 940 400 940 450 {lab=upm2}
N 940 450 980 450 {lab=upm2}
N 1020 380 1020 400 {lab=up_b}
N 1020 400 1020 420 {lab=up_b}
N 1020 400 1120 400 {lab=up_b}
C {lab_pin.sym} 1120 400 2 0 {name=l46 lab=up_b}
T {DN drivers, the same order on bfb} 600 560 0 0 0.3 0.3 {}
C {nfet.sym} 700 750 0 0 {name=Ndnpn model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 680 750 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 720 750 2 0 {name=l48 lab=vss}
T {4 fins, always on} 620 800 0 0 0.15 0.15 {}
C {pfet.sym} 800 750 0 0 {name=Ndnpp model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 780 750 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 820 750 2 0 {name=l50 lab=vdd}
T {4 fins, always on} 800 800 0 0 0.15 0.15 {}
N 640 780 720 780 {lab=bfb}
N 720 780 820 780 {lab=bfb}
C {lab_pin.sym} 640 780 0 0 {name=l51 lab=bfb}
N 720 720 820 720 {lab=dnm1}
N 820 720 880 720 {lab=dnm1}
N 880 720 880 750 {lab=dnm1}
N 880 750 940 750 {lab=dnm1}
C {pfet.sym} 1000 700 2 1 {name=Ndnp model=pmos_rvt l=20n nfin=12}
C {lab_pin.sym} 1020 670 0 0 {name=l52 lab=vdd}
C {lab_pin.sym} 1020 700 2 0 {name=l53 lab=vdd}
T {12 fins, so the 8-fin DN switch sees a full pulse at ss} 1030 710 0 0 0.15 0.15 {}
C {nfet.sym} 1000 800 0 0 {name=Ndnn model=nmos_rvt l=20n nfin=12}
C {lab_pin.sym} 1020 830 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 1020 800 2 0 {name=l55 lab=vss}
T {12 fins, as Ndnp} 1030 810 0 0 0.15 0.15 {}
N 940 700 980 700 {lab=dnm1}
N 940 700 940 750 {lab=dnm1}
N 940 750 940 800 {lab=dnm1}
N 940 800 980 800 {lab=dnm1}
N 1020 730 1020 750 {lab=dn}
N 1020 750 1020 770 {lab=dn}
N 1020 750 1120 750 {lab=dn}
C {lab_pin.sym} 1120 750 2 0 {name=l56 lab=dn}
C {pfet.sym} 700 950 2 1 {name=Ndnip model=pmos_rvt l=20n nfin=6}
C {lab_pin.sym} 720 920 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 720 950 2 0 {name=l58 lab=vdd}
T {6 fins as Nupip, so bfb carries the load of bref} 730 960 0 0 0.15 0.15 {}
C {nfet.sym} 700 1050 0 0 {name=Ndnin model=nmos_rvt l=20n nfin=6}
C {lab_pin.sym} 720 1080 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 720 1050 2 0 {name=l60 lab=vss}
T {6 fins, as Ndnip} 730 1060 0 0 0.15 0.15 {}
N 640 1000 660 1000 {lab=bfb}
N 660 950 660 1000 {lab=bfb}
N 660 1000 660 1050 {lab=bfb}
N 660 950 680 950 {lab=bfb}
N 660 1050 680 1050 {lab=bfb}
C {lab_pin.sym} 640 1000 0 0 {name=l61 lab=bfb}
N 720 980 720 1000 {lab=dnm2}
N 720 1000 720 1020 {lab=dnm2}
N 720 1000 940 1000 {lab=dnm2}
C {pfet.sym} 1000 950 2 1 {name=Ndn_bp model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 1020 920 0 0 {name=l62 lab=vdd}
C {lab_pin.sym} 1020 950 2 0 {name=l63 lab=vdd}
T {4 fins drive the pump's dummy and the comparator} 1030 960 0 0 0.15 0.15 {}
C {nfet.sym} 1000 1050 0 0 {name=Ndn_bn model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 1020 1080 0 0 {name=l64 lab=vss}
C {lab_pin.sym} 1020 1050 2 0 {name=l65 lab=vss}
T {4 fins, as Ndn_bp} 1030 1060 0 0 0.15 0.15 {}
N 940 950 980 950 {lab=dnm2}
N 940 950 940 1000 {lab=dnm2}
N 940 1000 940 1050 {lab=dnm2}
N 940 1050 980 1050 {lab=dnm2}
N 1020 980 1020 1000 {lab=dn_b}
N 1020 1000 1020 1020 {lab=dn_b}
N 1020 1000 1120 1000 {lab=dn_b}
C {lab_pin.sym} 1120 1000 2 0 {name=l66 lab=dn_b}
T {rst and clr inverters} -560 1180 0 0 0.3 0.3 {}
C {pfet.sym} -400 1350 2 1 {name=Nrstip model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} -380 1320 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} -380 1350 2 0 {name=l68 lab=vdd}
T {1 fin, static input} -370 1360 0 0 0.15 0.15 {}
C {nfet.sym} -400 1450 0 0 {name=Nrstin model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} -380 1480 0 0 {name=l69 lab=vss}
C {lab_pin.sym} -380 1450 2 0 {name=l70 lab=vss}
T {1 fin, static input} -370 1460 0 0 0.15 0.15 {}
N -480 1400 -440 1400 {lab=rst}
N -440 1350 -440 1400 {lab=rst}
N -440 1400 -440 1450 {lab=rst}
N -440 1350 -420 1350 {lab=rst}
N -440 1450 -420 1450 {lab=rst}
C {lab_pin.sym} -480 1400 0 0 {name=l71 lab=rst}
N -380 1380 -380 1400 {lab=rst_b}
N -380 1400 -380 1420 {lab=rst_b}
N -380 1400 -320 1400 {lab=rst_b}
C {lab_pin.sym} -320 1400 2 0 {name=l72 lab=rst_b}
C {pfet.sym} -400 1600 2 1 {name=Nclrip model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} -380 1570 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} -380 1600 2 0 {name=l74 lab=vdd}
T {1 fin, pulse of 30 ps or more} -370 1610 0 0 0.15 0.15 {}
C {nfet.sym} -400 1700 0 0 {name=Nclrin model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} -380 1730 0 0 {name=l75 lab=vss}
C {lab_pin.sym} -380 1700 2 0 {name=l76 lab=vss}
T {1 fin, as Nclrip} -370 1710 0 0 0.15 0.15 {}
N -480 1650 -440 1650 {lab=clr}
N -440 1600 -440 1650 {lab=clr}
N -440 1650 -440 1700 {lab=clr}
N -440 1600 -420 1600 {lab=clr}
N -440 1700 -420 1700 {lab=clr}
C {lab_pin.sym} -480 1650 0 0 {name=l77 lab=clr}
N -380 1630 -380 1650 {lab=clr_b}
N -380 1650 -380 1670 {lab=clr_b}
N -380 1650 -320 1650 {lab=clr_b}
C {lab_pin.sym} -320 1650 2 0 {name=l78 lab=clr_b}
T {set gate: setn rises once both flip-flops are set, or while rst or clr is high.} -60 1180 0 0 0.3 0.3 {}
T {Each input drives one upper and one lower device of the two pull-up stacks, so setn follows} -60 1210 0 0 0.2 0.2 {}
T {either flip-flop alike, whichever sets last} -60 1230 0 0 0.2 0.2 {}
C {pfet.sym} 100 1300 2 1 {name=Nsetpa model=pmos_slvt l=20n nfin=6}
C {lab_pin.sym} 120 1270 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 120 1300 2 0 {name=l80 lab=vdd}
C {lab_pin.sym} 80 1300 0 0 {name=l81 lab=bref}
T {6 fins low vt, upper on bref} 130 1310 0 0 0.15 0.15 {}
C {pfet.sym} 100 1400 2 1 {name=Nsetpb model=pmos_slvt l=20n nfin=6}
C {lab_pin.sym} 120 1400 2 0 {name=l82 lab=vdd}
C {lab_pin.sym} 80 1400 0 0 {name=l83 lab=bfb}
T {6 fins low vt, lower on bfb} 130 1410 0 0 0.15 0.15 {}
N 120 1330 120 1350 {lab=nora}
N 120 1350 120 1370 {lab=nora}
C {pfet.sym} 300 1300 2 1 {name=Nsetpc model=pmos_slvt l=20n nfin=6}
C {lab_pin.sym} 320 1270 0 0 {name=l84 lab=vdd}
C {lab_pin.sym} 320 1300 2 0 {name=l85 lab=vdd}
C {lab_pin.sym} 280 1300 0 0 {name=l86 lab=bfb}
T {6 fins low vt, upper on bfb} 330 1310 0 0 0.15 0.15 {}
C {pfet.sym} 300 1400 2 1 {name=Nsetpd model=pmos_slvt l=20n nfin=6}
C {lab_pin.sym} 320 1400 2 0 {name=l87 lab=vdd}
C {lab_pin.sym} 280 1400 0 0 {name=l88 lab=bref}
T {6 fins low vt, lower on bref} 330 1410 0 0 0.15 0.15 {}
N 320 1330 320 1350 {lab=nord}
N 320 1350 320 1370 {lab=nord}
C {pfet.sym} 500 1400 2 1 {name=Nrstp model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 520 1370 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 520 1400 2 0 {name=l90 lab=vdd}
C {lab_pin.sym} 480 1400 0 0 {name=l91 lab=rst_b}
T {1 fin, static clear} 530 1410 0 0 0.15 0.15 {}
C {pfet.sym} 700 1400 2 1 {name=Nclrp model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 720 1370 0 0 {name=l92 lab=vdd}
C {lab_pin.sym} 720 1400 2 0 {name=l93 lab=vdd}
C {lab_pin.sym} 680 1400 0 0 {name=l94 lab=clr_b}
T {1 fin, clear pulse} 730 1410 0 0 0.15 0.15 {}
N 120 1430 120 1460 {lab=setn}
N 320 1430 320 1460 {lab=setn}
N 520 1430 520 1460 {lab=setn}
N 720 1430 720 1460 {lab=setn}
N 120 1460 320 1460 {lab=setn}
N 320 1460 520 1460 {lab=setn}
N 520 1460 720 1460 {lab=setn}
N 120 1460 120 1520 {lab=setn}
N 320 1460 320 1520 {lab=setn}
C {nfet.sym} 100 1550 0 0 {name=Nsetna model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 120 1550 2 0 {name=l95 lab=vss}
C {lab_pin.sym} 80 1550 0 0 {name=l96 lab=bref}
T {2 fins, release edge is not critical} 130 1560 0 0 0.15 0.15 {}
C {nfet.sym} 300 1550 0 0 {name=Nsetnb model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 320 1550 2 0 {name=l97 lab=vss}
C {lab_pin.sym} 280 1550 0 0 {name=l98 lab=bfb}
T {2 fins, as Nsetna} 330 1560 0 0 0.15 0.15 {}
N 120 1580 120 1600 {lab=norb}
N 320 1580 320 1600 {lab=norb}
N 120 1600 320 1600 {lab=norb}
N 320 1600 520 1600 {lab=norb}
N 520 1600 520 1620 {lab=norb}
C {nfet.sym} 500 1650 0 0 {name=Nrstn model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 520 1650 2 0 {name=l99 lab=vss}
C {lab_pin.sym} 480 1650 0 0 {name=l100 lab=rst_b}
T {2 fins, stacked under the nor} 530 1660 0 0 0.15 0.15 {}
N 520 1680 520 1700 {lab=norc}
N 520 1700 520 1720 {lab=norc}
C {nfet.sym} 500 1750 0 0 {name=Nclrn model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 520 1780 0 0 {name=l101 lab=vss}
C {lab_pin.sym} 520 1750 2 0 {name=l102 lab=vss}
C {lab_pin.sym} 480 1750 0 0 {name=l103 lab=clr_b}
T {2 fins, stacked under the nor} 530 1760 0 0 0.15 0.15 {}
T {reset delay: a stage whose fall is starved by a copy of the ring bias, then the reset driver} 900 1180 0 0 0.3 0.3 {}
T {The starved stage follows the ring's stage delay at 4.0 GHz, so the overlap spreads less than gate delay} 900 1210 0 0 0.2 0.2 {}
N 720 1460 860 1460 {lab=setn}
N 860 1460 860 1400 {lab=setn}
N 860 1400 940 1400 {lab=setn}
C {pfet.sym} 1000 1350 2 1 {name=Nrdp model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1020 1320 0 0 {name=l104 lab=vdd}
C {lab_pin.sym} 1020 1350 2 0 {name=l105 lab=vdd}
T {1 fin, release edge is not critical} 1030 1378 0 0 0.15 0.15 {}
C {nfet.sym} 1000 1450 0 0 {name=Nrdn model=nmos_slvt l=20n nfin=12}
C {lab_pin.sym} 1020 1450 2 0 {name=l106 lab=vss}
T {12 fins, so nrdb sets the fall} 1030 1460 0 0 0.15 0.15 {}
T {and stays saturated at ss} 1030 1475 0 0 0.15 0.15 {}
C {nfet.sym} 1000 1550 0 0 {name=Nrdb model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 1020 1580 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 1020 1550 2 0 {name=l108 lab=vss}
C {lab_pin.sym} 980 1550 0 0 {name=l109 lab=vbn}
T {4 fins copy twice the ring's vbn current, for an overlap of 15 to 25 ps} 1030 1560 0 0 0.15 0.15 {}
N 940 1350 980 1350 {lab=setn}
N 940 1350 940 1400 {lab=setn}
N 940 1400 940 1450 {lab=setn}
N 940 1450 980 1450 {lab=setn}
N 1020 1380 1020 1400 {lab=rdl}
N 1020 1400 1020 1420 {lab=rdl}
N 1020 1480 1020 1500 {lab=rds}
N 1020 1500 1020 1520 {lab=rds}
N 1020 1400 1140 1400 {lab=rdl}
C {pfet.sym} 1200 1350 2 1 {name=Nrsp model=pmos_slvt l=20n nfin=16}
C {lab_pin.sym} 1220 1320 0 0 {name=l110 lab=vdd}
C {lab_pin.sym} 1220 1350 2 0 {name=l111 lab=vdd}
T {16 fins low vt drive the four reset gates} 1230 1378 0 0 0.15 0.15 {}
C {nfet.sym} 1200 1450 0 0 {name=Nrsn model=nmos_rvt l=20n nfin=3}
C {lab_pin.sym} 1220 1480 0 0 {name=l112 lab=vss}
C {lab_pin.sym} 1220 1450 2 0 {name=l113 lab=vss}
T {3 fins, part of the rdl load} 1230 1460 0 0 0.15 0.15 {}
N 1140 1350 1180 1350 {lab=rdl}
N 1140 1350 1140 1400 {lab=rdl}
N 1140 1400 1140 1450 {lab=rdl}
N 1140 1450 1180 1450 {lab=rdl}
N 1220 1380 1220 1400 {lab=reset}
N 1220 1400 1220 1420 {lab=reset}
N 1220 1400 1320 1400 {lab=reset}
C {lab_pin.sym} 1320 1400 2 0 {name=l114 lab=reset}
C {lab_wire.sym} 120 150 0 0 {name=w1 lab=xref}
C {lab_wire.sym} 240 250 0 0 {name=w2 lab=aref}
C {lab_wire.sym} 320 250 0 0 {name=w3 lab=yref}
C {lab_wire.sym} 120 650 0 0 {name=w4 lab=xfb}
C {lab_wire.sym} 240 750 0 0 {name=w5 lab=afb}
C {lab_wire.sym} 320 750 0 0 {name=w6 lab=yfb}
C {lab_wire.sym} 880 150 0 0 {name=w7 lab=upm1}
C {lab_wire.sym} 940 400 0 0 {name=w8 lab=upm2}
C {lab_wire.sym} 880 750 0 0 {name=w9 lab=dnm1}
C {lab_wire.sym} 940 1000 0 0 {name=w10 lab=dnm2}
C {lab_wire.sym} 120 1350 0 0 {name=w11 lab=nora}
C {lab_wire.sym} 320 1350 0 0 {name=w12 lab=nord}
C {lab_wire.sym} 520 1460 0 0 {name=w13 lab=setn}
C {lab_wire.sym} 320 1600 0 0 {name=w14 lab=norb}
C {lab_wire.sym} 520 1700 0 0 {name=w15 lab=norc}
C {lab_wire.sym} 1140 1400 0 0 {name=w16 lab=rdl}
C {lab_wire.sym} 1020 1500 0 0 {name=w17 lab=rds}
T {wire loads} -60 1900 0 0 0.3 0.3 {}
C {wcap.sym} 0 2000 0 0 {name=Cw_xref value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 0 1970 0 0 {name=l115 lab=xref}
C {lab_pin.sym} 0 2030 0 0 {name=l116 lab=vss}
C {wcap.sym} 100 2000 0 0 {name=Cw_aref value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 100 1970 0 0 {name=l117 lab=aref}
C {lab_pin.sym} 100 2030 0 0 {name=l118 lab=vss}
C {wcap.sym} 200 2000 0 0 {name=Cw_bref value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 200 1970 0 0 {name=l119 lab=bref}
C {lab_pin.sym} 200 2030 0 0 {name=l120 lab=vss}
C {wcap.sym} 300 2000 0 0 {name=Cw_yref value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 300 1970 0 0 {name=l121 lab=yref}
C {lab_pin.sym} 300 2030 0 0 {name=l122 lab=vss}
C {wcap.sym} 400 2000 0 0 {name=Cw_xfb value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 400 1970 0 0 {name=l123 lab=xfb}
C {lab_pin.sym} 400 2030 0 0 {name=l124 lab=vss}
C {wcap.sym} 500 2000 0 0 {name=Cw_afb value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 500 1970 0 0 {name=l125 lab=afb}
C {lab_pin.sym} 500 2030 0 0 {name=l126 lab=vss}
C {wcap.sym} 600 2000 0 0 {name=Cw_bfb value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 600 1970 0 0 {name=l127 lab=bfb}
C {lab_pin.sym} 600 2030 0 0 {name=l128 lab=vss}
C {wcap.sym} 700 2000 0 0 {name=Cw_yfb value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 700 1970 0 0 {name=l129 lab=yfb}
C {lab_pin.sym} 700 2030 0 0 {name=l130 lab=vss}
C {wcap.sym} 800 2000 0 0 {name=Cw_upm1 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 800 1970 0 0 {name=l131 lab=upm1}
C {lab_pin.sym} 800 2030 0 0 {name=l132 lab=vss}
C {wcap.sym} 900 2000 0 0 {name=Cw_upm2 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 900 1970 0 0 {name=l133 lab=upm2}
C {lab_pin.sym} 900 2030 0 0 {name=l134 lab=vss}
C {wcap.sym} 1000 2000 0 0 {name=Cw_dnm1 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 1000 1970 0 0 {name=l135 lab=dnm1}
C {lab_pin.sym} 1000 2030 0 0 {name=l136 lab=vss}
C {wcap.sym} 1100 2000 0 0 {name=Cw_dnm2 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 1100 1970 0 0 {name=l137 lab=dnm2}
C {lab_pin.sym} 1100 2030 0 0 {name=l138 lab=vss}
C {wcap.sym} 0 2200 0 0 {name=Cw_rst_b value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 0 2170 0 0 {name=l139 lab=rst_b}
C {lab_pin.sym} 0 2230 0 0 {name=l140 lab=vss}
C {wcap.sym} 100 2200 0 0 {name=Cw_clr_b value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 100 2170 0 0 {name=l141 lab=clr_b}
C {lab_pin.sym} 100 2230 0 0 {name=l142 lab=vss}
C {wcap.sym} 200 2200 0 0 {name=Cw_nora value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 200 2170 0 0 {name=l143 lab=nora}
C {lab_pin.sym} 200 2230 0 0 {name=l144 lab=vss}
C {wcap.sym} 300 2200 0 0 {name=Cw_nord value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 300 2170 0 0 {name=l145 lab=nord}
C {lab_pin.sym} 300 2230 0 0 {name=l146 lab=vss}
C {wcap.sym} 400 2200 0 0 {name=Cw_setn value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 400 2170 0 0 {name=l147 lab=setn}
C {lab_pin.sym} 400 2230 0 0 {name=l148 lab=vss}
C {wcap.sym} 500 2200 0 0 {name=Cw_norb value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 500 2170 0 0 {name=l149 lab=norb}
C {lab_pin.sym} 500 2230 0 0 {name=l150 lab=vss}
C {wcap.sym} 600 2200 0 0 {name=Cw_norc value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 600 2170 0 0 {name=l151 lab=norc}
C {lab_pin.sym} 600 2230 0 0 {name=l152 lab=vss}
C {wcap.sym} 700 2200 0 0 {name=Cw_rdl value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 700 2170 0 0 {name=l153 lab=rdl}
C {lab_pin.sym} 700 2230 0 0 {name=l154 lab=vss}
C {wcap.sym} 800 2200 0 0 {name=Cw_rds value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 800 2170 0 0 {name=l155 lab=rds}
C {lab_pin.sym} 800 2230 0 0 {name=l156 lab=vss}
C {wcap.sym} 900 2200 0 0 {name=Cw_reset value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 900 2170 0 0 {name=l157 lab=reset}
C {lab_pin.sym} 900 2230 0 0 {name=l158 lab=vss}
