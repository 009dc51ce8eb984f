.subckt ctrl clk rst_n sub bypass div_clr b0 b1 b2 b3 b4 b5 b6 b7 cp_en preset inj_en cmp_clr pfd_rst
+ rst_b vdd vss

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
+ [db0 db1 db2 db3 db4 db5 db6 db7 dcp_en dpreset dinj_en dcmp_clr ddiv_rst dpfd_rst] ctrl_logic
.model ctrl_logic d_cosim simulation="ivlng" sim_args=["ctrl.vvp"] delay=1p

Aout [db0 db1 db2 db3 db4 db5 db6 db7 dcp_en dpreset dinj_en dcmp_clr ddiv_rst dpfd_rst]
+ [nb0 nb1 nb2 nb3 nb4 nb5 nb6 nb7 ncp_en npreset ninj_en ncmp_clr ndiv_rst npfd_rst] ctrl_out
.model ctrl_out dac_bridge out_low=0 out_high={vdd} t_rise=10p t_fall=10p

* output drivers
Xb0 vss vdd nb0 b0 INVx1_ASAP7_75t_R
Xb1 vss vdd nb1 b1 INVx1_ASAP7_75t_R
Xb2 vss vdd nb2 b2 INVx1_ASAP7_75t_R
Xb3 vss vdd nb3 b3 INVx1_ASAP7_75t_R
Xb4 vss vdd nb4 b4 INVx1_ASAP7_75t_R
Xb5 vss vdd nb5 b5 INVx1_ASAP7_75t_R
Xb6 vss vdd nb6 b6 INVx1_ASAP7_75t_R
Xb7 vss vdd nb7 b7 INVx1_ASAP7_75t_R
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
