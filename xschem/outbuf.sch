v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {pfet.sym} 0 -60 0 0 {name=N1p model=pmos_rvt l=20n nfin=4}
C {nfet.sym} 0 60 0 0 {name=N1n model=nmos_rvt l=20n nfin=3}
C {lab_pin.sym} -20 -60 0 0 {name=l1 lab=in}
C {lab_pin.sym} -20 60 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 -90 0 0 {name=l3 lab=out_1}
C {lab_pin.sym} 20 -60 0 0 {name=l4 lab=vdd}
C {lab_pin.sym} 20 -30 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 20 30 0 0 {name=l6 lab=out_1}
C {lab_pin.sym} 20 60 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 90 0 0 {name=l8 lab=vss}
T {4 over 3 puts the trip point where the duty cycle is 50 percent} -40 -150 0 0 0.2 0.2 {}
T {7 fins in all keep the load on the ring phase near 0.3 fF} -40 120 0 0 0.2 0.2 {}
C {pfet.sym} 700 -60 0 0 {name=N2p model=pmos_rvt l=20n nfin=8}
C {nfet.sym} 700 60 0 0 {name=N2n model=nmos_rvt l=20n nfin=6}
C {lab_pin.sym} 680 -60 0 0 {name=l9 lab=out_1}
C {lab_pin.sym} 680 60 0 0 {name=l10 lab=out_1}
C {lab_pin.sym} 720 -90 0 0 {name=l11 lab=out_2}
C {lab_pin.sym} 720 -60 0 0 {name=l12 lab=vdd}
C {lab_pin.sym} 720 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 720 30 0 0 {name=l14 lab=out_2}
C {lab_pin.sym} 720 60 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 720 90 0 0 {name=l16 lab=vss}
T {p over n of 1.3 balances rise and fall} 660 -150 0 0 0.2 0.2 {}
T {taper of 2 off the small input stage} 660 120 0 0 0.2 0.2 {}
C {pfet.sym} 1400 -60 0 0 {name=N3p model=pmos_rvt l=20n nfin=24}
C {nfet.sym} 1400 60 0 0 {name=N3n model=nmos_rvt l=20n nfin=18}
C {lab_pin.sym} 1380 -60 0 0 {name=l17 lab=out_2}
C {lab_pin.sym} 1380 60 0 0 {name=l18 lab=out_2}
C {lab_pin.sym} 1420 -90 0 0 {name=l19 lab=out_3}
C {lab_pin.sym} 1420 -60 0 0 {name=l20 lab=vdd}
C {lab_pin.sym} 1420 -30 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 1420 30 0 0 {name=l22 lab=out_3}
C {lab_pin.sym} 1420 60 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1420 90 0 0 {name=l24 lab=vss}
T {p over n of 1.3 balances rise and fall} 1360 -150 0 0 0.2 0.2 {}
T {taper of 3} 1360 120 0 0 0.2 0.2 {}
C {pfet.sym} 2100 -60 0 0 {name=N4p model=pmos_rvt l=20n nfin=70}
C {nfet.sym} 2100 60 0 0 {name=N4n model=nmos_rvt l=20n nfin=54}
C {lab_pin.sym} 2080 -60 0 0 {name=l25 lab=out_3}
C {lab_pin.sym} 2080 60 0 0 {name=l26 lab=out_3}
C {lab_pin.sym} 2120 -90 0 0 {name=l27 lab=out}
C {lab_pin.sym} 2120 -60 0 0 {name=l28 lab=vdd}
C {lab_pin.sym} 2120 -30 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 2120 30 0 0 {name=l30 lab=out}
C {lab_pin.sym} 2120 60 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 2120 90 0 0 {name=l32 lab=vss}
T {p over n of 1.3 balances rise and fall} 2060 -150 0 0 0.2 0.2 {}
T {taper of 3 into 20 fF gives edges near 10 ps} 2060 120 0 0 0.2 0.2 {}
C {wcap.sym} 100 250 0 0 {name=Cw1 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 100 220 0 0 {name=l33 lab=out_1}
C {lab_pin.sym} 100 280 0 0 {name=l34 lab=vss}
C {wcap.sym} 800 250 0 0 {name=Cw2 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 800 220 0 0 {name=l35 lab=out_2}
C {lab_pin.sym} 800 280 0 0 {name=l36 lab=vss}
C {wcap.sym} 1500 250 0 0 {name=Cw3 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 1500 220 0 0 {name=l37 lab=out_3}
C {lab_pin.sym} 1500 280 0 0 {name=l38 lab=vss}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=in}
C {opin.sym} 4200 -100 0 0 {name=p2 lab=out}
C {iopin.sym} 4200 0 0 0 {name=p3 lab=vdd}
C {iopin.sym} 4200 100 0 0 {name=p4 lab=vss}
