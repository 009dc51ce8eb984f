v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {nfet.sym} 0 0 0 0 {name=Nv2i model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=isum}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vctrl}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {one slvt fin, gm flat within 11 % over 0.30 to 0.50 v and over four band steps at ss} 30 35 0 0 0.12 0.12 {}
C {ipin.sym} -400 550 0 0 {name=p1 lab=vctrl}
C {iopin.sym} -400 590 0 0 {name=p2 lab=isum}
C {iopin.sym} -400 630 0 0 {name=p3 lab=vss}
