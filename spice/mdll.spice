* the mux's phase memory slows the loop's slow pole, so cf keeps g at ff and 0.30 V near 0.19
.param cf=75f

* the timing core: reference path, ring and its bias, divider, pfd and output buffer
.subckt mdll_core ref_in iref ref_pfd b0 b1 b2 b3 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ vctrl en rst_b div_rst n0 n1 n2 n3 n4
+ vbn up up_b dn dn_b rpfd fb clr clk_out vdd vss

* reference path
Xrefbuf ref_in ref_pfd ref_inj vdd vss refbuf
Xring isum ref_inj ref_pfd sel sel_b en vbn ph1 ph2 ph3 ph4 ph5 refd vdd vss ring
Xdiv ph1 ph3 ph5 n0 n1 n2 n3 n4 rst_b refd sel sel_b fb rpfd clr vdd vss div

* loop
Xpfd rpfd fb div_rst clr vbn up up_b dn dn_b vdd vss pfd
Xv2i vctrl isum vss v2i
Xdac b0 b1 b2 b3 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 iref isum vdd vss dac

* output
Xoutbuf ph5 clk_out vdd vss outbuf

* routes: reference and feedback
Cw_ref_pfd ref_pfd vss {1.0f*wscale*cscale}
Cw_ref_inj ref_inj vss {1.0f*wscale*cscale}
Cw_refd refd vss {1.0f*wscale*cscale}
Cw_rpfd rpfd vss {1.0f*wscale*cscale}
Cw_fb fb vss {1.0f*wscale*cscale}

* routes between blocks
Cw_isum isum vss {0.5f*wscale*cscale}
Cw_vbn vbn vss {0.5f*wscale*cscale}
Cw_vctrl vctrl vss {0.5f*wscale*cscale}
Cw_sel sel vss {0.5f*wscale*cscale}
Cw_sel_b sel_b vss {0.5f*wscale*cscale}
Cw_ph1 ph1 vss {0.5f*wscale*cscale}
Cw_ph3 ph3 vss {0.5f*wscale*cscale}
Cw_ph5 ph5 vss {0.5f*wscale*cscale}
Cw_clr clr vss {0.5f*wscale*cscale}
Cw_up up vss {0.5f*wscale*cscale}
Cw_up_b up_b vss {0.5f*wscale*cscale}
Cw_dn dn vss {0.5f*wscale*cscale}
Cw_dn_b dn_b vss {0.5f*wscale*cscale}
Cw_en en vss {0.5f*wscale*cscale}
Cw_div_rst div_rst vss {0.5f*wscale*cscale}
Cw_rst_b rst_b vss {0.5f*wscale*cscale}
Cw_b0 b0 vss {0.5f*wscale*cscale}
Cw_b1 b1 vss {0.5f*wscale*cscale}
Cw_b2 b2 vss {0.5f*wscale*cscale}
Cw_b3 b3 vss {0.5f*wscale*cscale}
Cw_t1 t1 vss {0.5f*wscale*cscale}
Cw_t2 t2 vss {0.5f*wscale*cscale}
Cw_t3 t3 vss {0.5f*wscale*cscale}
Cw_t4 t4 vss {0.5f*wscale*cscale}
Cw_t5 t5 vss {0.5f*wscale*cscale}
Cw_t6 t6 vss {0.5f*wscale*cscale}
Cw_t7 t7 vss {0.5f*wscale*cscale}
Cw_t8 t8 vss {0.5f*wscale*cscale}
Cw_t9 t9 vss {0.5f*wscale*cscale}
Cw_t10 t10 vss {0.5f*wscale*cscale}
Cw_t11 t11 vss {0.5f*wscale*cscale}
Cw_t12 t12 vss {0.5f*wscale*cscale}
Cw_t13 t13 vss {0.5f*wscale*cscale}
Cw_t14 t14 vss {0.5f*wscale*cscale}
Cw_t15 t15 vss {0.5f*wscale*cscale}
.ends mdll_core

.subckt mdll ref_in iref rst_n n0 n1 n2 n3 n4 clk_out vdd vss
Xcore ref_in iref ref_pfd b0 b1 b2 b3 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ vctrl en rst_b div_rst n0 n1 n2 n3 n4
+ vbn up up_b dn dn_b rpfd fb clr clk_out vdd vss mdll_core

* pump and filter
Xcp up up_b dn dn_b vbn cp_en preset vmid vctrl vdd vss cp
Cf vctrl vss {cf*cscale}

* acquisition
Xacqcmp up up_b dn dn_b cmp_clr vbn sub bypass vdd vss acqcmp
Xctrl ref_pfd rst_n sub bypass clr b0 b1 b2 b3 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ cp_en preset en cmp_clr div_rst rst_b vdd vss ctrl

* routes between the core, the pump and the logic
Cw_vmid vmid vss {0.5f*wscale*cscale}
Cw_sub sub vss {0.5f*wscale*cscale}
Cw_bypass bypass vss {0.5f*wscale*cscale}
Cw_cp_en cp_en vss {0.5f*wscale*cscale}
Cw_preset preset vss {0.5f*wscale*cscale}
Cw_cmp_clr cmp_clr vss {0.5f*wscale*cscale}
.ends mdll
