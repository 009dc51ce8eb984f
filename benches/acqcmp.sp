acqcmp decision after one window against a steady pfd error
.param vdd=0.7 cscale=1 rscale=1 wscale=1
.temp 25
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include ../build/netlists/acqcmp.spice

Vdd vdd 0 {vdd}
Vclr clr 0 PWL(0 {vdd} 4n {vdd} 4.02n 0)

* error 0 ps a cycle, 20 ps reset overlap
Vup_0 up_0 0 PULSE(0 {vdd} 1000p 15p 15p 5p 4n)
Vupb_0 upb_0 0 PULSE({vdd} 0 1000p 15p 15p 5p 4n)
Vdn_0 dn_0 0 PULSE(0 {vdd} 1000p 15p 15p 5p 4n)
Vdnb_0 dnb_0 0 PULSE({vdd} 0 1000p 15p 15p 5p 4n)
X0 up_0 upb_0 dn_0 dnb_0 clr sub_0 bypass_0 vdd 0 acqcmp
Nsubload_0p subl_0 sub_0 vdd vdd pmos_rvt l=20n nfin=1
Nsubload_0n subl_0 sub_0 0 0 nmos_rvt l=20n nfin=1
Nbyload_0p byl_0 bypass_0 vdd vdd pmos_rvt l=20n nfin=1
Nbyload_0n byl_0 bypass_0 0 0 nmos_rvt l=20n nfin=1
Csub_0 sub_0 0 0.5f
Cbypass_0 bypass_0 0 0.5f

* error 6 ps a cycle, 20 ps reset overlap
Vup_p6 up_p6 0 PULSE(0 {vdd} 1000p 15p 15p 11p 4n)
Vupb_p6 upb_p6 0 PULSE({vdd} 0 1000p 15p 15p 11p 4n)
Vdn_p6 dn_p6 0 PULSE(0 {vdd} 1006p 15p 15p 5p 4n)
Vdnb_p6 dnb_p6 0 PULSE({vdd} 0 1006p 15p 15p 5p 4n)
Xp6 up_p6 upb_p6 dn_p6 dnb_p6 clr sub_p6 bypass_p6 vdd 0 acqcmp
Nsubload_p6p subl_p6 sub_p6 vdd vdd pmos_rvt l=20n nfin=1
Nsubload_p6n subl_p6 sub_p6 0 0 nmos_rvt l=20n nfin=1
Nbyload_p6p byl_p6 bypass_p6 vdd vdd pmos_rvt l=20n nfin=1
Nbyload_p6n byl_p6 bypass_p6 0 0 nmos_rvt l=20n nfin=1
Csub_p6 sub_p6 0 0.5f
Cbypass_p6 bypass_p6 0 0.5f

* error -6 ps a cycle, 20 ps reset overlap
Vup_m6 up_m6 0 PULSE(0 {vdd} 1006p 15p 15p 5p 4n)
Vupb_m6 upb_m6 0 PULSE({vdd} 0 1006p 15p 15p 5p 4n)
Vdn_m6 dn_m6 0 PULSE(0 {vdd} 1000p 15p 15p 11p 4n)
Vdnb_m6 dnb_m6 0 PULSE({vdd} 0 1000p 15p 15p 11p 4n)
Xm6 up_m6 upb_m6 dn_m6 dnb_m6 clr sub_m6 bypass_m6 vdd 0 acqcmp
Nsubload_m6p subl_m6 sub_m6 vdd vdd pmos_rvt l=20n nfin=1
Nsubload_m6n subl_m6 sub_m6 0 0 nmos_rvt l=20n nfin=1
Nbyload_m6p byl_m6 bypass_m6 vdd vdd pmos_rvt l=20n nfin=1
Nbyload_m6n byl_m6 bypass_m6 0 0 nmos_rvt l=20n nfin=1
Csub_m6 sub_m6 0 0.5f
Cbypass_m6 bypass_m6 0 0.5f

* error 12 ps a cycle, 20 ps reset overlap
Vup_p12 up_p12 0 PULSE(0 {vdd} 1000p 15p 15p 17p 4n)
Vupb_p12 upb_p12 0 PULSE({vdd} 0 1000p 15p 15p 17p 4n)
Vdn_p12 dn_p12 0 PULSE(0 {vdd} 1012p 15p 15p 5p 4n)
Vdnb_p12 dnb_p12 0 PULSE({vdd} 0 1012p 15p 15p 5p 4n)
Xp12 up_p12 upb_p12 dn_p12 dnb_p12 clr sub_p12 bypass_p12 vdd 0 acqcmp
Nsubload_p12p subl_p12 sub_p12 vdd vdd pmos_rvt l=20n nfin=1
Nsubload_p12n subl_p12 sub_p12 0 0 nmos_rvt l=20n nfin=1
Nbyload_p12p byl_p12 bypass_p12 vdd vdd pmos_rvt l=20n nfin=1
Nbyload_p12n byl_p12 bypass_p12 0 0 nmos_rvt l=20n nfin=1
Csub_p12 sub_p12 0 0.5f
Cbypass_p12 bypass_p12 0 0.5f

* error -12 ps a cycle, 20 ps reset overlap
Vup_m12 up_m12 0 PULSE(0 {vdd} 1012p 15p 15p 5p 4n)
Vupb_m12 upb_m12 0 PULSE({vdd} 0 1012p 15p 15p 5p 4n)
Vdn_m12 dn_m12 0 PULSE(0 {vdd} 1000p 15p 15p 17p 4n)
Vdnb_m12 dnb_m12 0 PULSE({vdd} 0 1000p 15p 15p 17p 4n)
Xm12 up_m12 upb_m12 dn_m12 dnb_m12 clr sub_m12 bypass_m12 vdd 0 acqcmp
Nsubload_m12p subl_m12 sub_m12 vdd vdd pmos_rvt l=20n nfin=1
Nsubload_m12n subl_m12 sub_m12 0 0 nmos_rvt l=20n nfin=1
Nbyload_m12p byl_m12 bypass_m12 vdd vdd pmos_rvt l=20n nfin=1
Nbyload_m12n byl_m12 bypass_m12 0 0 nmos_rvt l=20n nfin=1
Csub_m12 sub_m12 0 0.5f
Cbypass_m12 bypass_m12 0 0.5f

* error 3500 ps a cycle, 20 ps reset overlap
Vup_p3500 up_p3500 0 PULSE(0 {vdd} 1000p 15p 15p 3505p 4n)
Vupb_p3500 upb_p3500 0 PULSE({vdd} 0 1000p 15p 15p 3505p 4n)
Vdn_p3500 dn_p3500 0 PULSE(0 {vdd} 4500p 15p 15p 5p 4n)
Vdnb_p3500 dnb_p3500 0 PULSE({vdd} 0 4500p 15p 15p 5p 4n)
Xp3500 up_p3500 upb_p3500 dn_p3500 dnb_p3500 clr sub_p3500 bypass_p3500 vdd 0 acqcmp
Nsubload_p3500p subl_p3500 sub_p3500 vdd vdd pmos_rvt l=20n nfin=1
Nsubload_p3500n subl_p3500 sub_p3500 0 0 nmos_rvt l=20n nfin=1
Nbyload_p3500p byl_p3500 bypass_p3500 vdd vdd pmos_rvt l=20n nfin=1
Nbyload_p3500n byl_p3500 bypass_p3500 0 0 nmos_rvt l=20n nfin=1
Csub_p3500 sub_p3500 0 0.5f
Cbypass_p3500 bypass_p3500 0 0.5f

* error -3500 ps a cycle, 20 ps reset overlap
Vup_m3500 up_m3500 0 PULSE(0 {vdd} 4500p 15p 15p 5p 4n)
Vupb_m3500 upb_m3500 0 PULSE({vdd} 0 4500p 15p 15p 5p 4n)
Vdn_m3500 dn_m3500 0 PULSE(0 {vdd} 1000p 15p 15p 3505p 4n)
Vdnb_m3500 dnb_m3500 0 PULSE({vdd} 0 1000p 15p 15p 3505p 4n)
Xm3500 up_m3500 upb_m3500 dn_m3500 dnb_m3500 clr sub_m3500 bypass_m3500 vdd 0 acqcmp
Nsubload_m3500p subl_m3500 sub_m3500 vdd vdd pmos_rvt l=20n nfin=1
Nsubload_m3500n subl_m3500 sub_m3500 0 0 nmos_rvt l=20n nfin=1
Nbyload_m3500p byl_m3500 bypass_m3500 vdd vdd pmos_rvt l=20n nfin=1
Nbyload_m3500n byl_m3500 bypass_m3500 0 0 nmos_rvt l=20n nfin=1
Csub_m3500 sub_m3500 0 0.5f
Cbypass_m3500 bypass_m3500 0 0.5f

.control
set num_threads=1
* abstol and rshunt avoid a spurious timestep-too-small at the pulse corners
option method=trap abstol=1e-10 rshunt=1e12
tran 1p 36.5n 0 1.9p
meas tran vsub_0 find v(sub_0) at=36n
meas tran vbypass_0 find v(bypass_0) at=36n
meas tran vsub_p6 find v(sub_p6) at=36n
meas tran vbypass_p6 find v(bypass_p6) at=36n
meas tran vsub_m6 find v(sub_m6) at=36n
meas tran vbypass_m6 find v(bypass_m6) at=36n
meas tran vsub_p12 find v(sub_p12) at=36n
meas tran vbypass_p12 find v(bypass_p12) at=36n
meas tran vsub_m12 find v(sub_m12) at=36n
meas tran vbypass_m12 find v(bypass_m12) at=36n
meas tran vsub_p3500 find v(sub_p3500) at=36n
meas tran vbypass_p3500 find v(bypass_p3500) at=36n
meas tran vsub_m3500 find v(sub_m3500) at=36n
meas tran vbypass_m3500 find v(bypass_m3500) at=36n

let sub_at_0 = vsub_0 gt 0.35
let bypass_at_0 = vbypass_0 gt 0.35
let add_at_0 = (1 - sub_at_0) * (1 - bypass_at_0)
let sub_at_p6 = vsub_p6 gt 0.35
let bypass_at_p6 = vbypass_p6 gt 0.35
let add_at_p6 = (1 - sub_at_p6) * (1 - bypass_at_p6)
let sub_at_m6 = vsub_m6 gt 0.35
let bypass_at_m6 = vbypass_m6 gt 0.35
let add_at_m6 = (1 - sub_at_m6) * (1 - bypass_at_m6)
let sub_at_p12 = vsub_p12 gt 0.35
let bypass_at_p12 = vbypass_p12 gt 0.35
let add_at_p12 = (1 - sub_at_p12) * (1 - bypass_at_p12)
let sub_at_m12 = vsub_m12 gt 0.35
let bypass_at_m12 = vbypass_m12 gt 0.35
let add_at_m12 = (1 - sub_at_m12) * (1 - bypass_at_m12)
let sub_at_p3500 = vsub_p3500 gt 0.35
let bypass_at_p3500 = vbypass_p3500 gt 0.35
let add_at_p3500 = (1 - sub_at_p3500) * (1 - bypass_at_p3500)
let sub_at_m3500 = vsub_m3500 gt 0.35
let bypass_at_m3500 = vbypass_m3500 gt 0.35
let add_at_m3500 = (1 - sub_at_m3500) * (1 - bypass_at_m3500)
print sub_at_0 add_at_0 bypass_at_0 sub_at_p6 add_at_p6 bypass_at_p6 sub_at_m6 add_at_m6 bypass_at_m6 sub_at_p12 add_at_p12 bypass_at_p12 sub_at_m12 add_at_m12 bypass_at_m12 sub_at_p3500 add_at_p3500 bypass_at_p3500 sub_at_m3500 add_at_m3500 bypass_at_m3500
.endc
.end
