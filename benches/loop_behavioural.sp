mdll closed loop on behavioural blocks, 4.0 GHz, n = 16
* ring: five behavioural starved stages whose current follows vctrl; stage 1 is the injection mux.
* divider, pfd and clear pulse in xspice gates; pump as a switched current into cf.

.param vdd=0.7 cf=200f icp=100u cnode=1f
.param i0=14.4u kv=1.47u vlock=0.4 ten=12n
.param vs=0.03 vr=0.02
.param tstep_ref=100n step=40p

* stage current and frequency: f = ib/(5*cnode*vdd), so kvco = kv/(5*cnode*vdd) = 420 mhz/v
.func ib(v) {i0 + kv*(v - vlock)}
.func drive(vin, vout, ibias) {ibias*(0.5*(1 + tanh((vdd/2 - vin)/vs))*tanh(max(vdd - vout, 0)/vr) - 0.5*(1 - tanh((vdd/2 - vin)/vs))*tanh(max(vout, 0)/vr))}

Vdd vdd 0 {vdd}

* reference with a phase step
Vref ref 0 pulse(0 {vdd} 1n 20p 20p 1.98n 4n)
Vstep refs 0 pulse(0 {vdd} {1n + step} 20p 20p 1.98n 4n)
Bref refx 0 V = {time < tstep_ref - 1n ? v(ref) : v(refs)}

* replica stage for the injected and the pfd reference
Bri 0 refd I = {drive(v(refx), v(refd), ib(v(vctrl)))}
Cri refd 0 {cnode}

* mux and ring
Bsel selw 0 V = {0.5*(1 + tanh((v(sela) - vdd/2)/0.01))}
B1 0 ph1 I = {drive(v(refd)*v(selw) + v(ph5)*(1 - v(selw)), v(ph1), ib(v(vctrl)))}
C1 ph1 0 {cnode}
B2 0 ph2 I = {drive(v(ph1), v(ph2), ib(v(vctrl)))}
C2 ph2 0 {cnode}
B3 0 ph3 I = {drive(v(ph2), v(ph3), ib(v(vctrl)))}
C3 ph3 0 {cnode}
B4 0 ph4 I = {drive(v(ph3), v(ph4), ib(v(vctrl)))}
C4 ph4 0 {cnode}
B5 0 ph5 I = {drive(v(ph4), v(ph5), ib(v(vctrl)))}
C5 ph5 0 {cnode}

* bridges
aadc [ph3 ph5 refd] [dph3 dph5 drefd] adcb
.model adcb adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
aone one pullup
.model pullup d_pullup(load=0)

* divider by 16 counted on ph3 rising, sel = armed and not ph3
at0 one dph3 NULL NULL q0 q0b tff
at1 one q0b NULL NULL q1 q1b tff
at2 one q1b NULL NULL q2 q2b tff
at3 one q2b NULL NULL q3 q3b tff
.model tff d_tff(clk_delay=2p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)
aarm [q0 q1 q2 q3] armed and4
.model and4 d_and(rise_delay=1p fall_delay=1p)
asel [armed ~dph3] sel and2
.model and2 d_and(rise_delay=3p fall_delay=3p)

* fb gate and its matched reference gate
afb [sel ~dph5] fb and2
arf [one ~drefd] rpfd and2

* clear pulse after sel falls
aseld sel seld buf50
.model buf50 d_buffer(rise_delay=50p fall_delay=50p)
aclr [~sel seld] clr and2

* tri-state pfd with 20 ps reset delay
aup one rpfd NULL rst up upb dff
adn one fb NULL rst dn dnb dff
.model dff d_dff(clk_delay=5p set_delay=5p reset_delay=5p rise_delay=1p fall_delay=1p ic=0)
aboth [up dn] both and2r
.model and2r d_and(rise_delay=20p fall_delay=5p)
arst [both clr] rst or2
.model or2 d_or(rise_delay=1p fall_delay=1p)

adac [sel up dn fb] [sela upa dna fba] dacb
.model dacb dac_bridge(out_low=0 out_high={vdd} t_rise=5p t_fall=5p)

* pump into the capacitor-only filter
Bcp 0 vctrl I = {time > ten ? icp*(v(upa) - v(dna))/vdd : 0}
Cf vctrl 0 {cf}
.ic v(vctrl)={vlock + 0.071}

.control
set num_threads=1
tran 0.5p 180n uic
let tend = time[length(time)-1]
echo tran_end $&tend
wrdata loop_behavioural.txt v(ph1) v(refx) v(fba) v(vctrl)
.endc
.end
