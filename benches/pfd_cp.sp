pfd and charge pump at the typical corner
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include ../build/netlists/pfd.spice
.include ../build/netlists/cp.spice
.temp 25
.param vdd=0.7 cscale=1.0 rscale=1.0 wscale=1.0
.option rshunt=1e9

.subckt nor2 a b y vdd vss
Nn1 y a vss vss nmos_rvt l=20n nfin=3
Nn2 y b vss vss nmos_rvt l=20n nfin=3
Np1 m a vdd vdd pmos_rvt l=20n nfin=3
Np2 y b m vdd pmos_rvt l=20n nfin=3
.ends

.subckt gate_load a vdd vss
Nn1 y a vss vss nmos_rvt l=20n nfin=2
Np1 y a vdd vdd pmos_rvt l=20n nfin=2
Cw a vss {0.5f*cscale}
.ends

Vdd vdd 0 {vdd}
Ibias vdd vbn 25u
Nbias vbn vbn 0 0 nmos_rvt l=20n nfin=2

* static pump currents, one branch on in each copy
Vc vc 0 0.4
Vup vctrl_up vc 0
Vdn vctrl_dn vc 0
Xup vdd 0 0 vdd vbn vdd 0 vmid_up vctrl_up vdd 0 cp
Xdn 0 vdd vdd 0 vbn vdd 0 vmid_dn vctrl_dn vdd 0 cp

* ref and fb at zero phase offset, pump into the filter
Vrst rst 0 pwl(0 {vdd} 0.3n {vdd} 0.32n 0)
Vref ref_src 0 pulse({vdd} 0 1n 50p 50p 1.95n 4n)
Vfb fb_src 0 pulse({vdd} 0 1n 50p 50p 1.95n 4n)
Rref ref_src ref_in 500
Rfb fb_src fb_in 500
Xref ref_in 0 ref vdd 0 nor2
Xfb fb_in 0 fb vdd 0 nor2
Cref ref 0 {1f*cscale}
Cfb fb 0 {1f*cscale}
Xpfd ref fb rst 0 up up_b dn dn_b vdd 0 pfd
Xcp up up_b dn dn_b vbn vdd 0 vmid vctrl vdd 0 cp
Cf vctrl 0 {200f*cscale}
Xl1 up vdd 0 gate_load
Xl2 up_b vdd 0 gate_load
Xl3 dn vdd 0 gate_load
Xl4 dn_b vdd 0 gate_load
.ic v(vctrl)=0.4

.control
pre_osdi /opt/pdk/asap7/models/osdi/bsimcmg.osdi
set num_threads=1

dc Vc 0.3 0.5 0.1
let iup = i(Vup)
let idn = -i(Vdn)
let mismatch = 200*abs(iup-idn)/(iup+idn)
let mismatch_pct = vecmax(mismatch)
let icp = (iup[1]+idn[1])/2
set icp = "$&icp"
echo "mismatch_pct = $&mismatch_pct"

tran 0.5p 17n
meas tran up_rise when v(up)=0.35 rise=2
meas tran dn_rise when v(dn)=0.35 rise=2
meas tran up_fall when v(up)=0.35 fall=2
meas tran dn_fall when v(dn)=0.35 fall=2
meas tran vctrl_start find v(vctrl) at=4.9n
meas tran vctrl_end find v(vctrl) at=16.9n
let overlap_ps = (min(up_fall,dn_fall)-max(up_rise,dn_rise))*1e12
let offset_ps = (vctrl_end-vctrl_start)*200e-15/3/$icp*1e12

echo "overlap_ps = $&overlap_ps"
echo "offset_ps = $&offset_ps"
.endc
.end
