refbuf and outbuf delay, skew, duty cycle and power at tt
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include ../build/netlists/refbuf.spice
.include ../build/netlists/outbuf.spice
.param vdd=0.7 cscale=1.0 rscale=1.0 wscale=1.0
.temp 25

Vdd vdd 0 {vdd}
Vddout vddout 0 {vdd}

* reference buffer, loaded by both replica stages and their routes
Vref ref_source 0 pulse(0 {vdd} 1n 50p 50p 1.95n 4n)
Rref ref_source ref_in 500
Xrefbuf ref_in ref_pfd ref_inj vdd 0 refbuf
Xreplica_pfd ref_pfd vdd 0 replica_input
Xreplica_inj ref_inj vdd 0 replica_input
Croute_pfd ref_pfd 0 {1.0f*wscale*cscale}
Croute_inj ref_inj 0 {1.0f*wscale*cscale}

* allowance for the clock bridge to the control logic
Cbridge ref_pfd 0 {0.5f*cscale}

.subckt replica_input a vdd vss
Np y a vdd vdd pmos_rvt l=20n nfin=2
Nn y a vss vss nmos_rvt l=20n nfin=2
Cy y vss {0.5f*cscale}
.ends

* output buffer from a 4 GHz phase with 30 ps edges into 20 fF
Vphase phase_source 0 pulse(0 {vdd} 0.1n 30p 30p 95p 250p)
Rphase phase_source phase 50
Xoutbuf phase clk_out vddout 0 outbuf
Cload clk_out 0 {20f*cscale}

.csparam supply={vdd}

.control
pre_osdi /opt/pdk/asap7/models/osdi/bsimcmg.osdi
set num_threads=1
option method=trap
tran 0.5p 3.5n 0 1p
if time[length(time)-1] < 3.5e-9
  echo "transient stopped early"
  quit 1
end

let half=supply/2
foreach name t_pfd t_inj t_in t_high t_period i_out
  let $name=0
end
meas tran t_pfd when v(ref_pfd)=$&half rise=1
meas tran t_inj when v(ref_inj)=$&half rise=1
meas tran t_in when v(ref_in)=$&half rise=1
meas tran t_high trig v(clk_out) val=$&half rise=6 targ v(clk_out) val=$&half fall=6
meas tran t_period trig v(clk_out) val=$&half rise=6 targ v(clk_out) val=$&half rise=10
meas tran i_out avg i(Vddout) from=1n to=3n
foreach name t_pfd t_inj t_in t_high t_period i_out
  if $name = 0
    echo "measurement $name failed"
    quit 1
  end
end

let refbuf_skew_ps=(t_pfd-t_inj)*1e12
let refbuf_delay_ps=(t_pfd-t_in)*1e12
let outbuf_duty_pct=400*t_high/t_period
let outbuf_power_mw=-i_out*supply*1e3
print refbuf_skew_ps refbuf_delay_ps outbuf_duty_pct outbuf_power_mw
quit 0
.endc
.end
