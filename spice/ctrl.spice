.subckt ctrl clk rst_n sub bypass div_clr b0 b1 b2 b3 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ cp_en preset inj_en cmp_clr pfd_rst rst_b vdd vss

* logic inputs, each loaded like one flip-flop pin
Cclk clk vss {0.5f*cscale}
Crst_n rst_n vss {0.5f*cscale}
Csub sub vss {0.5f*cscale}
Cbypass bypass vss {0.5f*cscale}
Cdiv_clr div_clr vss {0.5f*cscale}
Ain [clk rst_n sub bypass div_clr] [dclk drst_n dsub dbypass ddiv_clr] ctrl_in
.model ctrl_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* mdll_ctrl under icarus, compiled into the run folder
* Outputs arrive inverted and leave through one kit inverter each.
Alogic [dclk drst_n dsub dbypass ddiv_clr]
+ [db0 db1 db2 db3 dt1 dt2 dt3 dt4 dt5 dt6 dt7 dt8 dt9 dt10 dt11 dt12 dt13 dt14 dt15
+ dcp_en dpreset dinj_en dcmp_clr ddiv_rst dpfd_rst] ctrl_logic
.model ctrl_logic d_cosim simulation="ivlng" sim_args=["ctrl.vvp"] delay=1p

Aout [db0 db1 db2 db3 dt1 dt2 dt3 dt4 dt5 dt6 dt7 dt8 dt9 dt10 dt11 dt12 dt13 dt14 dt15
+ dcp_en dpreset dinj_en dcmp_clr ddiv_rst dpfd_rst]
+ [nb0 nb1 nb2 nb3 nt1 nt2 nt3 nt4 nt5 nt6 nt7 nt8 nt9 nt10 nt11 nt12 nt13 nt14 nt15
+ ncp_en npreset ninj_en ncmp_clr ndiv_rst npfd_rst] ctrl_out
.model ctrl_out dac_bridge out_low=0 out_high={vdd} t_rise=10p t_fall=10p

* output drivers
Xb0 vss vdd nb0 b0 INVx1_ASAP7_75t_R
Xb1 vss vdd nb1 b1 INVx1_ASAP7_75t_R
Xb2 vss vdd nb2 b2 INVx1_ASAP7_75t_R
Xb3 vss vdd nb3 b3 INVx1_ASAP7_75t_R
Xt1 vss vdd nt1 t1 INVx1_ASAP7_75t_R
Xt2 vss vdd nt2 t2 INVx1_ASAP7_75t_R
Xt3 vss vdd nt3 t3 INVx1_ASAP7_75t_R
Xt4 vss vdd nt4 t4 INVx1_ASAP7_75t_R
Xt5 vss vdd nt5 t5 INVx1_ASAP7_75t_R
Xt6 vss vdd nt6 t6 INVx1_ASAP7_75t_R
Xt7 vss vdd nt7 t7 INVx1_ASAP7_75t_R
Xt8 vss vdd nt8 t8 INVx1_ASAP7_75t_R
Xt9 vss vdd nt9 t9 INVx1_ASAP7_75t_R
Xt10 vss vdd nt10 t10 INVx1_ASAP7_75t_R
Xt11 vss vdd nt11 t11 INVx1_ASAP7_75t_R
Xt12 vss vdd nt12 t12 INVx1_ASAP7_75t_R
Xt13 vss vdd nt13 t13 INVx1_ASAP7_75t_R
Xt14 vss vdd nt14 t14 INVx1_ASAP7_75t_R
Xt15 vss vdd nt15 t15 INVx1_ASAP7_75t_R
Xcp_en vss vdd ncp_en cp_en INVx1_ASAP7_75t_R
Xpreset vss vdd npreset preset INVx1_ASAP7_75t_R
Xinj_en vss vdd ninj_en inj_en INVx1_ASAP7_75t_R
Xcmp_clr vss vdd ncmp_clr cmp_clr INVx1_ASAP7_75t_R
Xpfd_rst vss vdd npfd_rst pfd_rst INVx1_ASAP7_75t_R

* divider reset, active low at the divider
Xdiv_rst vss vdd ndiv_rst div_rst INVx1_ASAP7_75t_R
Xrst_b vss vdd div_rst rst_b INVx1_ASAP7_75t_R
Cw_div_rst div_rst vss {0.15f*wscale*cscale}
.ends
