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
C {pfet.sym} 2000 1800 0 0 {name=Ndmp model=pmos_slvt l=20n nfin=76}
C {lab_pin.sym} 2020 1770 0 0 {name=l237 lab=dummy}
C {lab_pin.sym} 1980 1800 0 0 {name=l238 lab=refd}
C {lab_pin.sym} 2020 1830 0 0 {name=l239 lab=vdd}
C {lab_pin.sym} 2020 1800 0 0 {name=l240 lab=vdd}
T {76 fins, with the div inverters and its route refd falls with refd_inj} 2030 1835 0 0 0.12 0.12 {}
C {nfet.sym} 0 2000 0 0 {name=Ndmn model=nmos_slvt l=20n nfin=76}
C {lab_pin.sym} 20 1970 0 0 {name=l241 lab=dummy}
C {lab_pin.sym} -20 2000 0 0 {name=l242 lab=refd}
C {lab_pin.sym} 20 2030 0 0 {name=l243 lab=vss}
C {lab_pin.sym} 20 2000 0 0 {name=l244 lab=vss}
T {76 fins, with the div inverters and its route refd falls with refd_inj} 30 2035 0 0 0.12 0.12 {}
C {pfet.sym} 400 2000 0 0 {name=Nrpig model=pmos_slvt l=20n nfin=48}
C {lab_pin.sym} 420 1970 0 0 {name=l601 lab=refd_inj}
C {lab_pin.sym} 380 2000 0 0 {name=l602 lab=vdd}
C {lab_pin.sym} 420 2030 0 0 {name=l603 lab=rpi_ps}
C {lab_pin.sym} 420 2000 0 0 {name=l604 lab=vdd}
T {always off, as in the compared copy} 430 2035 0 0 0.12 0.12 {}
C {nfet.sym} 800 2000 0 0 {name=Nrping model=nmos_slvt l=20n nfin=48}
C {lab_pin.sym} 820 1970 0 0 {name=l605 lab=refd_inj}
C {lab_pin.sym} 780 2000 0 0 {name=l606 lab=vdd}
C {lab_pin.sym} 820 2030 0 0 {name=l607 lab=rpi_nx}
C {lab_pin.sym} 820 2000 0 0 {name=l608 lab=vss}
T {always on, so refd_inj and refd come from identical stages} 830 2035 0 0 0.12 0.12 {}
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
C {pfet.sym} 0 2200 0 0 {name=Ndfp model=pmos_slvt l=20n nfin=3}
C {lab_pin.sym} 20 2170 0 0 {name=l621 lab=dfb}
C {lab_pin.sym} -20 2200 0 0 {name=l622 lab=refd_inj}
C {lab_pin.sym} 20 2230 0 0 {name=l623 lab=vdd}
C {lab_pin.sym} 20 2200 0 0 {name=l624 lab=vdd}
T {copy of the div's first ph5 inverter} 30 2235 0 0 0.12 0.12 {}
C {nfet.sym} 400 2200 0 0 {name=Ndfn model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 420 2170 0 0 {name=l625 lab=dfb}
C {lab_pin.sym} 380 2200 0 0 {name=l626 lab=refd_inj}
C {lab_pin.sym} 420 2230 0 0 {name=l627 lab=vss}
C {lab_pin.sym} 420 2200 0 0 {name=l628 lab=vss}
T {copy of the div's first ph5 inverter} 430 2235 0 0 0.12 0.12 {}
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
C {pfet.sym} 800 4000 0 0 {name=Nhcip model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 820 3970 0 0 {name=l833 lab=hcid}
C {lab_pin.sym} 780 4000 0 0 {name=l834 lab=refd_inj}
C {lab_pin.sym} 820 4030 0 0 {name=l835 lab=vdd}
C {lab_pin.sym} 820 4000 0 0 {name=l836 lab=vdd}
T {copy of the window nand's input on ph5} 830 4035 0 0 0.12 0.12 {}
C {nfet.sym} 1200 4000 0 0 {name=Nhcin model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 1220 3970 0 0 {name=l837 lab=hcid}
C {lab_pin.sym} 1180 4000 0 0 {name=l838 lab=refd_inj}
C {lab_pin.sym} 1220 4030 0 0 {name=l839 lab=vss}
C {lab_pin.sym} 1220 4000 0 0 {name=l840 lab=vss}
T {copy of the window nand's input on ph5} 1230 4035 0 0 0.12 0.12 {}
C {pfet.sym} 1600 4000 0 0 {name=Nhcrp model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 1620 3970 0 0 {name=l841 lab=hcrd}
C {lab_pin.sym} 1580 4000 0 0 {name=l842 lab=refd}
C {lab_pin.sym} 1620 4030 0 0 {name=l843 lab=vdd}
C {lab_pin.sym} 1620 4000 0 0 {name=l844 lab=vdd}
T {copy of the window nand's input on ph5} 1630 4035 0 0 0.12 0.12 {}
C {nfet.sym} 2000 4000 0 0 {name=Nhcrn model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 2020 3970 0 0 {name=l845 lab=hcrd}
C {lab_pin.sym} 1980 4000 0 0 {name=l846 lab=refd}
C {lab_pin.sym} 2020 4030 0 0 {name=l847 lab=vss}
C {lab_pin.sym} 2020 4000 0 0 {name=l848 lab=vss}
T {copy of the window nand's input on ph5} 2030 4035 0 0 0.12 0.12 {}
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
C {pfet.sym} 0 5800 0 0 {name=Nmrps1 model=pmos_slvt l=20n nfin=128}
C {lab_pin.sym} 20 5770 0 0 {name=lx1 lab=mr_pm}
C {lab_pin.sym} -20 5800 0 0 {name=lx2 lab=isum}
C {lab_pin.sym} 20 5830 0 0 {name=lx3 lab=vdd}
C {lab_pin.sym} 20 5800 0 0 {name=lx4 lab=vdd}
T {128 of 320 fins, the mux stage's own branch restores the ring's speed} 30 5835 0 0 0.12 0.12 {}
C {pfet.sym} 400 5800 0 0 {name=Nmrps2 model=pmos_slvt l=20n nfin=128}
C {lab_pin.sym} 420 5770 0 0 {name=lx5 lab=mr_ps}
C {lab_pin.sym} 380 5800 0 0 {name=lx6 lab=isum}
C {lab_pin.sym} 420 5830 0 0 {name=lx7 lab=mr_pm}
C {lab_pin.sym} 420 5800 0 0 {name=lx8 lab=vdd}
T {series pair against flicker} 430 5835 0 0 0.12 0.12 {}
C {pfet.sym} 800 5800 0 0 {name=Nmrdp model=pmos_slvt l=20n nfin=96}
C {lab_pin.sym} 820 5770 0 0 {name=lx9 lab=mr_pa}
C {lab_pin.sym} 780 5800 0 0 {name=lx10 lab=ph5}
C {lab_pin.sym} 820 5830 0 0 {name=lx11 lab=mr_ps}
C {lab_pin.sym} 820 5800 0 0 {name=lx12 lab=vdd}
T {ring data, kept off ph1 by the select} 830 5835 0 0 0.12 0.12 {}
C {pfet.sym} 1200 5800 0 0 {name=Nmrsp model=pmos_slvt l=20n nfin=96}
C {lab_pin.sym} 1220 5770 0 0 {name=lx13 lab=ph1}
C {lab_pin.sym} 1180 5800 0 0 {name=lx14 lab=selh}
C {lab_pin.sym} 1220 5830 0 0 {name=lx15 lab=mr_pa}
C {lab_pin.sym} 1220 5800 0 0 {name=lx16 lab=vdd}
T {ring select next to ph1, off in the window} 1230 5835 0 0 0.12 0.12 {}
C {nfet.sym} 1600 5800 0 0 {name=Nmrsn model=nmos_slvt l=20n nfin=96}
C {lab_pin.sym} 1620 5770 0 0 {name=lx17 lab=ph1}
C {lab_pin.sym} 1580 5800 0 0 {name=lx18 lab=selh_b}
C {lab_pin.sym} 1620 5830 0 0 {name=lx19 lab=mr_na}
C {lab_pin.sym} 1620 5800 0 0 {name=lx20 lab=vss}
T {ring select next to ph1, off in the window} 1630 5835 0 0 0.12 0.12 {}
C {nfet.sym} 2000 5800 0 0 {name=Nmrdn model=nmos_slvt l=20n nfin=96}
C {lab_pin.sym} 2020 5770 0 0 {name=lx21 lab=mr_na}
C {lab_pin.sym} 1980 5800 0 0 {name=lx22 lab=ph5}
C {lab_pin.sym} 2020 5830 0 0 {name=lx23 lab=mr_nd}
C {lab_pin.sym} 2020 5800 0 0 {name=lx24 lab=vss}
T {ring data, kept off ph1 by the select} 2030 5835 0 0 0.12 0.12 {}
C {nfet.sym} 0 6000 0 0 {name=Nmren model=nmos_slvt l=20n nfin=192}
C {lab_pin.sym} 20 5970 0 0 {name=lx25 lab=mr_nd}
C {lab_pin.sym} -20 6000 0 0 {name=lx26 lab=en_l}
C {lab_pin.sym} 20 6030 0 0 {name=lx27 lab=mr_ns}
C {lab_pin.sym} 20 6000 0 0 {name=lx28 lab=vss}
T {192 fins, run switch drops little} 30 6035 0 0 0.12 0.12 {}
C {nfet.sym} 400 6000 0 0 {name=Nmrns2 model=nmos_slvt l=20n nfin=38}
C {lab_pin.sym} 420 5970 0 0 {name=lx29 lab=mr_ns}
C {lab_pin.sym} 380 6000 0 0 {name=lx30 lab=nbias}
C {lab_pin.sym} 420 6030 0 0 {name=lx31 lab=mr_nm}
C {lab_pin.sym} 420 6000 0 0 {name=lx32 lab=vss}
T {38 fins, the branch's own starve current} 430 6035 0 0 0.12 0.12 {}
C {nfet.sym} 800 6000 0 0 {name=Nmrns1 model=nmos_slvt l=20n nfin=38}
C {lab_pin.sym} 820 5970 0 0 {name=lx33 lab=mr_nm}
C {lab_pin.sym} 780 6000 0 0 {name=lx34 lab=nbias}
C {lab_pin.sym} 820 6030 0 0 {name=lx35 lab=vss}
C {lab_pin.sym} 820 6000 0 0 {name=lx36 lab=vss}
T {series pair against flicker} 830 6035 0 0 0.12 0.12 {}
C {pfet.sym} 1200 6000 0 0 {name=Nmrc model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1220 5970 0 0 {name=lx37 lab=mr_na}
C {lab_pin.sym} 1180 6000 0 0 {name=lx38 lab=selh_b}
C {lab_pin.sym} 1220 6030 0 0 {name=lx39 lab=vdd}
C {lab_pin.sym} 1220 6000 0 0 {name=lx40 lab=vdd}
T {2 fins lift mr_na in the window, so the hand-back does not pull ph1} 1230 6035 0 0 0.12 0.12 {}
C {pfet.sym} 1600 6000 0 0 {name=Nmips1 model=pmos_slvt l=20n nfin=140}
C {lab_pin.sym} 1620 5970 0 0 {name=lx41 lab=mi_pm}
C {lab_pin.sym} 1580 6000 0 0 {name=lx42 lab=isum}
C {lab_pin.sym} 1620 6030 0 0 {name=lx43 lab=vdd}
C {lab_pin.sym} 1620 6000 0 0 {name=lx44 lab=vdd}
T {140 fins, 12 more than the ring branch, because the injected ph1 starts from the rail} 1630 6035 0 0 0.12 0.12 {}
C {pfet.sym} 2000 6000 0 0 {name=Nmips2 model=pmos_slvt l=20n nfin=140}
C {lab_pin.sym} 2020 5970 0 0 {name=lx45 lab=mi_ps}
C {lab_pin.sym} 1980 6000 0 0 {name=lx46 lab=isum}
C {lab_pin.sym} 2020 6030 0 0 {name=lx47 lab=mi_pm}
C {lab_pin.sym} 2020 6000 0 0 {name=lx48 lab=vdd}
T {series pair against flicker} 2030 6035 0 0 0.12 0.12 {}
C {pfet.sym} 0 6200 0 0 {name=Nmidp model=pmos_slvt l=20n nfin=96}
C {lab_pin.sym} 20 6170 0 0 {name=lx49 lab=mi_pa}
C {lab_pin.sym} -20 6200 0 0 {name=lx50 lab=refd_inj}
C {lab_pin.sym} 20 6230 0 0 {name=lx51 lab=mi_ps}
C {lab_pin.sym} 20 6200 0 0 {name=lx52 lab=vdd}
T {96 fins, same as the ring branch} 30 6235 0 0 0.12 0.12 {}
C {pfet.sym} 400 6200 0 0 {name=Nmisp model=pmos_slvt l=20n nfin=96}
C {lab_pin.sym} 420 6170 0 0 {name=lx53 lab=ph1}
C {lab_pin.sym} 380 6200 0 0 {name=lx54 lab=selh_b}
C {lab_pin.sym} 420 6230 0 0 {name=lx55 lab=mi_pa}
C {lab_pin.sym} 420 6200 0 0 {name=lx56 lab=vdd}
T {reference select next to ph1, on in the window} 430 6235 0 0 0.12 0.12 {}
C {nfet.sym} 800 6200 0 0 {name=Nmic model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 820 6170 0 0 {name=lx57 lab=mi_pa}
C {lab_pin.sym} 780 6200 0 0 {name=lx58 lab=selh_b}
C {lab_pin.sym} 820 6230 0 0 {name=lx59 lab=mi_c}
C {lab_pin.sym} 820 6200 0 0 {name=lx60 lab=vss}
T {2 fins drain the leakage onto mi_pa outside the window} 830 6235 0 0 0.12 0.12 {}
C {nfet.sym} 1200 6200 0 0 {name=Nmisn model=nmos_slvt l=20n nfin=96}
C {lab_pin.sym} 1220 6170 0 0 {name=lx61 lab=ph1}
C {lab_pin.sym} 1180 6200 0 0 {name=lx62 lab=selh}
C {lab_pin.sym} 1220 6230 0 0 {name=lx63 lab=mi_na}
C {lab_pin.sym} 1220 6200 0 0 {name=lx64 lab=vss}
T {holds ph1 low in the window until the reference edge} 1230 6235 0 0 0.12 0.12 {}
C {nfet.sym} 1600 6200 0 0 {name=Nmidn model=nmos_slvt l=20n nfin=96}
C {lab_pin.sym} 1620 6170 0 0 {name=lx65 lab=mi_na}
C {lab_pin.sym} 1580 6200 0 0 {name=lx66 lab=refd_inj}
C {lab_pin.sym} 1620 6230 0 0 {name=lx67 lab=mi_nd}
C {lab_pin.sym} 1620 6200 0 0 {name=lx68 lab=vss}
T {96 fins, same as the ring branch} 1630 6235 0 0 0.12 0.12 {}
C {pfet.sym} 2000 6200 0 0 {name=Nwsp1 model=pmos_slvt l=20n nfin=24}
C {lab_pin.sym} 2020 6170 0 0 {name=lx69 lab=ws_p}
C {lab_pin.sym} 1980 6200 0 0 {name=lx70 lab=ph1}
C {lab_pin.sym} 2020 6230 0 0 {name=lx71 lab=vdd}
C {lab_pin.sym} 2020 6200 0 0 {name=lx72 lab=vdd}
T {window set as ph1 falls with sel open, 24 fins in one gate from ph1} 2030 6235 0 0 0.12 0.12 {}
C {pfet.sym} 0 6400 0 0 {name=Nwsp2 model=pmos_slvt l=20n nfin=24}
C {lab_pin.sym} 20 6370 0 0 {name=lx73 lab=selh}
C {lab_pin.sym} -20 6400 0 0 {name=lx74 lab=sel_b}
C {lab_pin.sym} 20 6430 0 0 {name=lx75 lab=ws_p}
C {lab_pin.sym} 20 6400 0 0 {name=lx76 lab=vdd}
T {sel_b next to selh, it arrives last} 30 6435 0 0 0.12 0.12 {}
C {nfet.sym} 400 6400 0 0 {name=Nwrn1 model=nmos_slvt l=20n nfin=12}
C {lab_pin.sym} 420 6370 0 0 {name=lx77 lab=selh}
C {lab_pin.sym} 380 6400 0 0 {name=lx78 lab=ph1}
C {lab_pin.sym} 420 6430 0 0 {name=lx79 lab=wr_n}
C {lab_pin.sym} 420 6400 0 0 {name=lx80 lab=vss}
T {window release once ph1 is high} 430 6435 0 0 0.12 0.12 {}
C {nfet.sym} 800 6400 0 0 {name=Nwrn2 model=nmos_slvt l=20n nfin=12}
C {lab_pin.sym} 820 6370 0 0 {name=lx81 lab=wr_n}
C {lab_pin.sym} 780 6400 0 0 {name=lx82 lab=p5r}
C {lab_pin.sym} 820 6430 0 0 {name=lx83 lab=vss}
C {lab_pin.sym} 820 6400 0 0 {name=lx84 lab=vss}
T {and ph5 low, the ring's own edge has passed} 830 6435 0 0 0.12 0.12 {}
C {nfet.sym} 1200 6400 0 0 {name=Nwrn3 model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 1220 6370 0 0 {name=lx85 lab=wr_n}
C {lab_pin.sym} 1180 6400 0 0 {name=lx86 lab=ph3}
C {lab_pin.sym} 1220 6430 0 0 {name=lx87 lab=vss}
C {lab_pin.sym} 1220 6400 0 0 {name=lx88 lab=vss}
T {or ph3 high, a ring edge lost in the injected wave} 1230 6435 0 0 0.12 0.12 {}
C {pfet.sym} 1600 6400 0 0 {name=Nwbp model=pmos_slvt l=20n nfin=32}
C {lab_pin.sym} 1620 6370 0 0 {name=lx89 lab=selh_b}
C {lab_pin.sym} 1580 6400 0 0 {name=lx90 lab=selh}
C {lab_pin.sym} 1620 6430 0 0 {name=lx91 lab=vdd}
C {lab_pin.sym} 1620 6400 0 0 {name=lx92 lab=vdd}
T {drives two 96-fin selects} 1630 6435 0 0 0.12 0.12 {}
C {nfet.sym} 2000 6400 0 0 {name=Nwbn model=nmos_slvt l=20n nfin=24}
C {lab_pin.sym} 2020 6370 0 0 {name=lx93 lab=selh_b}
C {lab_pin.sym} 1980 6400 0 0 {name=lx94 lab=selh}
C {lab_pin.sym} 2020 6430 0 0 {name=lx95 lab=vss}
C {lab_pin.sym} 2020 6400 0 0 {name=lx96 lab=vss}
T {drives two 96-fin selects} 2030 6435 0 0 0.12 0.12 {}
C {pfet.sym} 0 6600 0 0 {name=Nwkp model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 6570 0 0 {name=lx97 lab=selh}
C {lab_pin.sym} -20 6600 0 0 {name=lx98 lab=selh_b}
C {lab_pin.sym} 20 6630 0 0 {name=lx99 lab=vdd}
C {lab_pin.sym} 20 6600 0 0 {name=lx100 lab=vdd}
T {1-fin keeper} 30 6635 0 0 0.12 0.12 {}
C {nfet.sym} 400 6600 0 0 {name=Nwkn model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 420 6570 0 0 {name=lx101 lab=selh}
C {lab_pin.sym} 380 6600 0 0 {name=lx102 lab=selh_b}
C {lab_pin.sym} 420 6630 0 0 {name=lx103 lab=vss}
C {lab_pin.sym} 420 6600 0 0 {name=lx104 lab=vss}
T {1-fin keeper} 430 6635 0 0 0.12 0.12 {}
C {pfet.sym} 800 6600 0 0 {name=Np5p1 model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 820 6570 0 0 {name=lx105 lab=p5r}
C {lab_pin.sym} 780 6600 0 0 {name=lx106 lab=ph5}
C {lab_pin.sym} 820 6630 0 0 {name=lx107 lab=vdd}
C {lab_pin.sym} 820 6600 0 0 {name=lx108 lab=vdd}
T {nand of ph5 and en, high releases the window} 830 6635 0 0 0.12 0.12 {}
C {pfet.sym} 1200 6600 0 0 {name=Np5p2 model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1220 6570 0 0 {name=lx109 lab=p5r}
C {lab_pin.sym} 1180 6600 0 0 {name=lx110 lab=en_l}
C {lab_pin.sym} 1220 6630 0 0 {name=lx111 lab=vdd}
C {lab_pin.sym} 1220 6600 0 0 {name=lx112 lab=vdd}
T {a stopped ring releases the window} 1230 6635 0 0 0.12 0.12 {}
C {nfet.sym} 1600 6600 0 0 {name=Np5n1 model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 1620 6570 0 0 {name=lx113 lab=p5r}
C {lab_pin.sym} 1580 6600 0 0 {name=lx114 lab=ph5}
C {lab_pin.sym} 1620 6630 0 0 {name=lx115 lab=p5_n}
C {lab_pin.sym} 1620 6600 0 0 {name=lx116 lab=vss}
T {4 fins, a small load on ph5} 1630 6635 0 0 0.12 0.12 {}
C {nfet.sym} 2000 6600 0 0 {name=Np5n2 model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 2020 6570 0 0 {name=lx117 lab=p5_n}
C {lab_pin.sym} 1980 6600 0 0 {name=lx118 lab=en_l}
C {lab_pin.sym} 2020 6630 0 0 {name=lx119 lab=vss}
C {lab_pin.sym} 2020 6600 0 0 {name=lx120 lab=vss}
T {series with ph5} 2030 6635 0 0 0.12 0.12 {}
C {wcap.sym} 0 6900 0 0 {name=C100 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 0 6870 0 0 {name=lx121 lab=mr_pm}
C {lab_pin.sym} 0 6930 0 0 {name=lx122 lab=vss}
C {wcap.sym} 150 6900 0 0 {name=C101 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 150 6870 0 0 {name=lx123 lab=mr_ps}
C {lab_pin.sym} 150 6930 0 0 {name=lx124 lab=vss}
C {wcap.sym} 300 6900 0 0 {name=C102 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 300 6870 0 0 {name=lx125 lab=mr_pa}
C {lab_pin.sym} 300 6930 0 0 {name=lx126 lab=vss}
C {wcap.sym} 450 6900 0 0 {name=C103 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 450 6870 0 0 {name=lx127 lab=mr_na}
C {lab_pin.sym} 450 6930 0 0 {name=lx128 lab=vss}
C {wcap.sym} 600 6900 0 0 {name=C104 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 600 6870 0 0 {name=lx129 lab=mr_nd}
C {lab_pin.sym} 600 6930 0 0 {name=lx130 lab=vss}
C {wcap.sym} 750 6900 0 0 {name=C105 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 750 6870 0 0 {name=lx131 lab=mr_ns}
C {lab_pin.sym} 750 6930 0 0 {name=lx132 lab=vss}
C {wcap.sym} 900 6900 0 0 {name=C106 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 900 6870 0 0 {name=lx133 lab=mr_nm}
C {lab_pin.sym} 900 6930 0 0 {name=lx134 lab=vss}
C {wcap.sym} 1050 6900 0 0 {name=C107 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 1050 6870 0 0 {name=lx135 lab=mi_pm}
C {lab_pin.sym} 1050 6930 0 0 {name=lx136 lab=vss}
C {wcap.sym} 1200 6900 0 0 {name=C108 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 1200 6870 0 0 {name=lx137 lab=mi_ps}
C {lab_pin.sym} 1200 6930 0 0 {name=lx138 lab=vss}
C {wcap.sym} 1350 6900 0 0 {name=C109 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 1350 6870 0 0 {name=lx139 lab=mi_pa}
C {lab_pin.sym} 1350 6930 0 0 {name=lx140 lab=vss}
C {wcap.sym} 1500 6900 0 0 {name=C110 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 1500 6870 0 0 {name=lx141 lab=mi_na}
C {lab_pin.sym} 1500 6930 0 0 {name=lx142 lab=vss}
C {wcap.sym} 1650 6900 0 0 {name=C111 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 1650 6870 0 0 {name=lx143 lab=ws_p}
C {lab_pin.sym} 1650 6930 0 0 {name=lx144 lab=vss}
C {wcap.sym} 1800 6900 0 0 {name=C112 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 1800 6870 0 0 {name=lx145 lab=wr_n}
C {lab_pin.sym} 1800 6930 0 0 {name=lx146 lab=vss}
C {wcap.sym} 1950 6900 0 0 {name=C113 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 1950 6870 0 0 {name=lx147 lab=selh_b}
C {lab_pin.sym} 1950 6930 0 0 {name=lx148 lab=vss}
C {wcap.sym} 2100 6900 0 0 {name=C114 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 2100 6870 0 0 {name=lx149 lab=p5r}
C {lab_pin.sym} 2100 6930 0 0 {name=lx150 lab=vss}
C {wcap.sym} 2250 6900 0 0 {name=C115 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 2250 6870 0 0 {name=lx151 lab=p5_n}
C {lab_pin.sym} 2250 6930 0 0 {name=lx152 lab=vss}
C {nfet.sym} 0 6900 0 0 {name=Nmic2 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 20 6870 0 0 {name=ld1 lab=mi_c}
C {lab_pin.sym} -20 6900 0 0 {name=ld2 lab=refd_inj}
C {lab_pin.sym} 20 6930 0 0 {name=ld3 lab=vss}
C {lab_pin.sym} 20 6900 0 0 {name=ld4 lab=vss}
T {only while refd_inj is high, so it never fights the starve devices} 30 6935 0 0 0.12 0.12 {}
C {nfet.sym} 400 6900 0 0 {name=Nmien model=nmos_slvt l=20n nfin=192}
C {lab_pin.sym} 420 6870 0 0 {name=ld5 lab=mi_nd}
C {lab_pin.sym} 380 6900 0 0 {name=ld6 lab=en_l}
C {lab_pin.sym} 420 6930 0 0 {name=ld7 lab=mi_ns}
C {lab_pin.sym} 420 6900 0 0 {name=ld8 lab=vss}
T {same as the ring branch's run switch} 430 6935 0 0 0.12 0.12 {}
C {nfet.sym} 800 6900 0 0 {name=Nmins2 model=nmos_slvt l=20n nfin=48}
C {lab_pin.sym} 820 6870 0 0 {name=ld9 lab=mi_ns}
C {lab_pin.sym} 780 6900 0 0 {name=ld10 lab=nbias}
C {lab_pin.sym} 820 6930 0 0 {name=ld11 lab=mi_nm}
C {lab_pin.sym} 820 6900 0 0 {name=ld12 lab=vss}
T {48 fins, 10 more than the ring branch, so ph1 settles low sooner in the window} 830 6935 0 0 0.12 0.12 {}
C {nfet.sym} 1200 6900 0 0 {name=Nmins1 model=nmos_slvt l=20n nfin=48}
C {lab_pin.sym} 1220 6870 0 0 {name=ld13 lab=mi_nm}
C {lab_pin.sym} 1180 6900 0 0 {name=ld14 lab=nbias}
C {lab_pin.sym} 1220 6930 0 0 {name=ld15 lab=vss}
C {lab_pin.sym} 1220 6900 0 0 {name=ld16 lab=vss}
T {series pair against flicker} 1230 6935 0 0 0.12 0.12 {}
C {wcap.sym} 0 7100 0 0 {name=C120 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 0 7070 0 0 {name=ld17 lab=mi_c}
C {lab_pin.sym} 0 7130 0 0 {name=ld18 lab=vss}
C {wcap.sym} 150 7100 0 0 {name=C121 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 150 7070 0 0 {name=ld19 lab=mi_nd}
C {lab_pin.sym} 150 7130 0 0 {name=ld20 lab=vss}
C {wcap.sym} 300 7100 0 0 {name=C122 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 300 7070 0 0 {name=ld21 lab=mi_ns}
C {lab_pin.sym} 300 7130 0 0 {name=ld22 lab=vss}
C {wcap.sym} 450 7100 0 0 {name=C123 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 450 7070 0 0 {name=ld23 lab=mi_nm}
C {lab_pin.sym} 450 7130 0 0 {name=ld24 lab=vss}
C {pfet.sym} 2600 6900 0 0 {name=Ndf2p model=pmos_slvt l=20n nfin=3}
C {lab_pin.sym} 2620 6870 0 0 {name=ld25 lab=dfb2}
C {lab_pin.sym} 2580 6900 0 0 {name=ld26 lab=refd_inj}
C {lab_pin.sym} 2620 6930 0 0 {name=ld27 lab=vdd}
C {lab_pin.sym} 2620 6900 0 0 {name=ld28 lab=vdd}
T {copy of the div's second ph5 inverter} 2630 6935 0 0 0.12 0.12 {}
C {nfet.sym} 3000 6900 0 0 {name=Ndf2n model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 3020 6870 0 0 {name=ld29 lab=dfb2}
C {lab_pin.sym} 2980 6900 0 0 {name=ld30 lab=refd_inj}
C {lab_pin.sym} 3020 6930 0 0 {name=ld31 lab=vss}
C {lab_pin.sym} 3020 6900 0 0 {name=ld32 lab=vss}
T {copy of the div's second ph5 inverter} 3030 6935 0 0 0.12 0.12 {}
C {wcap.sym} 3400 6900 0 0 {name=C124 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 3400 6870 0 0 {name=ld33 lab=dfb2}
C {lab_pin.sym} 3400 6930 0 0 {name=ld34 lab=vss}
C {pfet.sym} 0 7300 0 0 {name=Nenbp model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 20 7270 0 0 {name=lb1 lab=en_b}
C {lab_pin.sym} -20 7300 0 0 {name=lb2 lab=en}
C {lab_pin.sym} 20 7330 0 0 {name=lb3 lab=vdd}
C {lab_pin.sym} 20 7300 0 0 {name=lb4 lab=vdd}
T {a light load for the logic's inverter} 30 7335 0 0 0.12 0.12 {}
C {nfet.sym} 400 7300 0 0 {name=Nenbn model=nmos_slvt l=20n nfin=3}
C {lab_pin.sym} 420 7270 0 0 {name=lb5 lab=en_b}
C {lab_pin.sym} 380 7300 0 0 {name=lb6 lab=en}
C {lab_pin.sym} 420 7330 0 0 {name=lb7 lab=vss}
C {lab_pin.sym} 420 7300 0 0 {name=lb8 lab=vss}
T {first stage of the local enable buffer} 430 7335 0 0 0.12 0.12 {}
C {pfet.sym} 800 7300 0 0 {name=Nenlp model=pmos_slvt l=20n nfin=24}
C {lab_pin.sym} 820 7270 0 0 {name=lb9 lab=en_l}
C {lab_pin.sym} 780 7300 0 0 {name=lb10 lab=en_b}
C {lab_pin.sym} 820 7330 0 0 {name=lb11 lab=vdd}
C {lab_pin.sym} 820 7300 0 0 {name=lb12 lab=vdd}
T {holds en_l as mr_nd and mi_nd swing} 830 7335 0 0 0.12 0.12 {}
C {nfet.sym} 1200 7300 0 0 {name=Nenln model=nmos_slvt l=20n nfin=16}
C {lab_pin.sym} 1220 7270 0 0 {name=lb13 lab=en_l}
C {lab_pin.sym} 1180 7300 0 0 {name=lb14 lab=en_b}
C {lab_pin.sym} 1220 7330 0 0 {name=lb15 lab=vss}
C {lab_pin.sym} 1220 7300 0 0 {name=lb16 lab=vss}
T {drives both 192-fin run switches} 1230 7335 0 0 0.12 0.12 {}
C {wcap.sym} 1600 7300 0 0 {name=C125 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 1600 7270 0 0 {name=lb17 lab=en_b}
C {lab_pin.sym} 1600 7330 0 0 {name=lb18 lab=vss}
C {wcap.sym} 1750 7300 0 0 {name=C126 value="\{0.15f*wscale*cscale\}"}
C {lab_pin.sym} 1750 7270 0 0 {name=lb19 lab=en_l}
C {lab_pin.sym} 1750 7330 0 0 {name=lb20 lab=vss}
T {The run switches couple every swing of their drains into their gates. Driven straight from the logic's INVx1, en moved from 0.64 to 0.85 V and slowed the ring by 2.5 %, so the enable passes a local buffer.} 0 7380 0 0 0.12 0.12 {}
