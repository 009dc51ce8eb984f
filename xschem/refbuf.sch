v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {pfet.sym} 0 -60 0 0 {name=N1p model=pmos_rvt l=20n nfin=3}
C {nfet.sym} 0 60 0 0 {name=N1n model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} -20 -60 0 0 {name=l1 lab=ref_in}
C {lab_pin.sym} -20 60 0 0 {name=l2 lab=ref_in}
C {lab_pin.sym} 20 -90 0 0 {name=l3 lab=ref_b}
C {lab_pin.sym} 20 -60 0 0 {name=l4 lab=vdd}
C {lab_pin.sym} 20 -30 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 20 30 0 0 {name=l6 lab=ref_b}
C {lab_pin.sym} 20 60 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 90 0 0 {name=l8 lab=vss}
T {3 over 2 centres the trip point for the 50 ps input edge} -40 -150 0 0 0.2 0.2 {}
T {small gate keeps the 500 ohm input pole near 0.2 ps} -40 120 0 0 0.2 0.2 {}
C {pfet.sym} 700 -60 0 0 {name=N2p model=pmos_rvt l=20n nfin=10}
C {nfet.sym} 700 60 0 0 {name=N2n model=nmos_rvt l=20n nfin=8}
C {lab_pin.sym} 680 -60 0 0 {name=l9 lab=ref_b}
C {lab_pin.sym} 680 60 0 0 {name=l10 lab=ref_b}
C {lab_pin.sym} 720 -90 0 0 {name=l11 lab=ref_drv}
C {lab_pin.sym} 720 -60 0 0 {name=l12 lab=vdd}
C {lab_pin.sym} 720 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 720 30 0 0 {name=l14 lab=ref_drv}
C {lab_pin.sym} 720 60 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 720 90 0 0 {name=l16 lab=vss}
T {one stage drives both copies so they differ only by load} 660 -150 0 0 0.2 0.2 {}
T {fanout near 4 into both routes gives edges near 11 ps} 660 120 0 0 0.2 0.2 {}
C {wcap.sym} 100 250 0 0 {name=Cw1 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 100 220 0 0 {name=l17 lab=ref_b}
C {lab_pin.sym} 100 280 0 0 {name=l18 lab=vss}
C {wcap.sym} 800 250 0 0 {name=Cw2 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 800 220 0 0 {name=l19 lab=ref_drv}
C {lab_pin.sym} 800 280 0 0 {name=l20 lab=vss}
C {res.sym} 1400 0 0 0 {name=Rpfd value="\{100*rscale\}" m=1}
C {lab_pin.sym} 1400 -30 0 0 {name=l21 lab=ref_drv}
C {lab_pin.sym} 1400 30 0 0 {name=l22 lab=ref_pfd}
T {matched branch, about 5 um of thin metal} 1420 -10 0 0 0.2 0.2 {}
C {res.sym} 2000 0 0 0 {name=Rinj value="\{100*rscale\}" m=1}
C {lab_pin.sym} 2000 -30 0 0 {name=l23 lab=ref_drv}
C {lab_pin.sym} 2000 30 0 0 {name=l24 lab=ref_inj}
T {matched branch, about 5 um of thin metal} 2020 -10 0 0 0.2 0.2 {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=ref_in}
C {opin.sym} 2800 -100 0 0 {name=p2 lab=ref_pfd}
C {opin.sym} 2800 0 0 0 {name=p3 lab=ref_inj}
C {iopin.sym} 2800 100 0 0 {name=p4 lab=vdd}
C {iopin.sym} 2800 200 0 0 {name=p5 lab=vss}
