div count, sel window and matched fb gate at N = 16, tt
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include ../build/netlists/div.spice
.param vdd=0.7 cscale=1.0 rscale=1.0 wscale=1.0
.temp 25
.option rshunt=1e10

* ring phases at 4 GHz, 25 ps apart, ph1 rising at 0.3 ns + k*250 ps
Vdd vdd 0 {vdd}
Vph1 ph1 0 PULSE(0 {vdd} 280p 40p 40p 85p 250p)
Vph3 ph3_s 0 PULSE(0 {vdd} 330p 40p 40p 85p 250p)
Vph5 ph5_s 0 PULSE(0 {vdd} 380p 40p 40p 85p 250p)
Rph3 ph3_s ph3 500
Rph5 ph5_s ph5 500
Vrefd refd_s 0 PULSE({vdd} 0 1.01n 40p 40p 1.96n 4n)
Rrefd refd_s refd 500
Vrst rst_b 0 PWL(0 0 1n 0 1.05n {vdd})
Vn0 n0 0 0
Vn1 n1 0 0
Vn2 n2 0 0
Vn3 n3 0 0
Vn4 n4 0 {vdd}
Xdiv ph3 ph5 n0 n1 n2 n3 n4 rst_b refd sel sel_b fb rpfd clr vdd 0 div

* next stages: mux selects, pfd inputs with route, pfd reset
Nmux1p mux1 sel vdd vdd pmos_rvt l=20n nfin=2
Nmux1n mux1 sel 0 0 nmos_rvt l=20n nfin=2
Nmux2p mux2 sel_b vdd vdd pmos_rvt l=20n nfin=2
Nmux2n mux2 sel_b 0 0 nmos_rvt l=20n nfin=2
Nfbp pfd1 fb vdd vdd pmos_rvt l=20n nfin=1
Nfbn pfd1 fb 0 0 nmos_rvt l=20n nfin=1
Nrefp pfd2 rpfd vdd vdd pmos_rvt l=20n nfin=1
Nrefn pfd2 rpfd 0 0 nmos_rvt l=20n nfin=1
Nclrp pfd3 clr vdd vdd pmos_rvt l=20n nfin=1
Nclrn pfd3 clr 0 0 nmos_rvt l=20n nfin=1
Csel sel 0 {0.5f*wscale*cscale}
Cselb sel_b 0 {0.5f*wscale*cscale}
Cfb fb 0 {1.0f*wscale*cscale}
Crpfd rpfd 0 {1.0f*wscale*cscale}
Cclr clr 0 {0.5f*wscale*cscale}

.control
set num_threads=1
option method=trap
tran 1p 9.6n 0 1p

* first sel pulse: open before ph5 falls, close after the injected ph1 and before ph5 rises
meas tran sel_up when v(sel)=0.35 rise=1
meas tran selb_down when v(sel_b)=0.35 fall=1
meas tran ph5_down when v(ph5)=0.35 fall=1 from=$&sel_up
meas tran ph1_up when v(ph1)=0.35 rise=1 from=$&ph5_down
meas tran sel_down when v(sel)=0.35 fall=1 from=$&sel_up
meas tran selb_up when v(sel_b)=0.35 rise=1 from=$&sel_up
meas tran ph5_up when v(ph5)=0.35 rise=1 from=$&sel_down
meas tran sel_up_next when v(sel)=0.35 rise=2
let sel_period_cycles = (sel_up_next - sel_up) / 250p
let sel_open = (sel_up + selb_down + abs(sel_up - selb_down)) / 2
let sel_margin_rise_ps = (ph5_down - sel_open) * 1e12
let fall_after_ph1 = sel_down - ph1_up
let sel_closed = (sel_down + selb_up + abs(sel_down - selb_up)) / 2
let fall_before_ph5 = ph5_up - sel_closed
let sel_margin_fall_ps = (fall_after_ph1 + fall_before_ph5 - abs(fall_after_ph1 - fall_before_ph5)) / 2 * 1e12

* clr pulse
meas tran clr_up when v(clr)=0.35 rise=1
meas tran clr_down when v(clr)=0.35 fall=1
let clr_width_ps = (clr_down - clr_up) * 1e12

* matched gates
meas tran fb_delay trig v(ph5) val=0.35 fall=1 from=$&sel_up targ v(fb) val=0.35 rise=1
meas tran rpfd_delay trig v(refd) val=0.35 fall=2 targ v(rpfd) val=0.35 rise=2
let fb_delay_ps = fb_delay * 1e12
let rpfd_delay_ps = rpfd_delay * 1e12

* pulses after reset over 34 ring cycles (two every 16)
let fb_high = v(fb) gt 0.35
let points = length(fb_high)
let fb_edges = fb_high[1,points-1] - fb_high[0,points-2]
let fb_count = mean(fb_edges gt 0.5) * length(fb_edges)
let sel_high = v(sel) gt 0.35
let sel_edges = sel_high[1,points-1] - sel_high[0,points-2]
let sel_count = mean(sel_edges gt 0.5) * length(sel_edges)

print sel_margin_rise_ps sel_margin_fall_ps clr_width_ps fb_delay_ps rpfd_delay_ps fb_count sel_count sel_period_cycles
.endc
.end
