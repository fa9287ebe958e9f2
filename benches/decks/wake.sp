whole transistor PLL with pll_ctrl through standby and wake
* ------------------------------------------------------------------------------
* wake.sp   transistor PLL with pll_ctrl through standby and wake
* ------------------------------------------------------------------------------

* wake.inc is written by the wake bench. It holds the starting voltages, the
* reference's drivers, the run's times and options, and Vgrid, a zero source
* on its own node whose breakpoints keep KLU's steps off the reference's
* corners while the ring stands still. pll_ctrl_wake, the compiled wrapper
* around pll_ctrl, lies in the run folder beside it.
.include wake.inc

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------

Vpll   vdd       0 {vdd}
Vdrive vdd_drive 0 {vdd}

* The include drives the ref pin through a kit inverter, with the two start
* edges on which the IP's flops start the ring and release the dividers in
* lock, and from ref_first on the periodic reference. The logic, forced in
* lock, sees the periodic reference alone, from its own kit inverter.

* ------------------------------------------------------------------------------
* Logic
* ------------------------------------------------------------------------------

* ref, fb and early enter at vdd/2, with the shortest delay the bridge allows
Asense [ref_logic fb early] [ref_d fb_d early_d] sense
.model sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12

* pll_ctrl in Icarus. Each output but the inverted div_rst_n is inverted
* here, so that the kit inverter after its bridge gives the logic's level.
Alogic [ref_d fb_d early_d]
+ [~b0_d ~b1_d ~b2_d ~m0_d ~m1_d ~m2_d ~m3_d ~icp0_d ~icp1_d ~icp2_d
+  ~cp_en_d ~hold_d ~preset_d ~osc_en_d div_rst_d ~d0_d ~d1_d ~d2_d ~d3_d ~d4_d] logic
.model logic d_cosim simulation="ivlng" sim_args=["pll_ctrl_wake"] delay=1e-12

* levels with 20 ps edges onto the kit inverters
Alevel [b0_d b1_d b2_d m0_d m1_d m2_d m3_d icp0_d icp1_d icp2_d
+  cp_en_d hold_d preset_d osc_en_d div_rst_d d0_d d1_d d2_d d3_d d4_d]
+ [b0s b1s b2s m0s m1s m2s m3s icp0s icp1s icp2s cpens holds pres ens rsts
+  d0s d1s d2s d3s d4s] level
.model level dac_bridge out_low=0 out_high={vdd} t_rise=20p t_fall=20p

Xb0    0 vdd_drive b0s   b0      INVx2_ASAP7_75t_L
Xb1    0 vdd_drive b1s   b1      INVx2_ASAP7_75t_L
Xb2    0 vdd_drive b2s   b2      INVx2_ASAP7_75t_L
Xm0    0 vdd_drive m0s   m0      INVx2_ASAP7_75t_L
Xm1    0 vdd_drive m1s   m1      INVx2_ASAP7_75t_L
Xm2    0 vdd_drive m2s   m2      INVx2_ASAP7_75t_L
Xm3    0 vdd_drive m3s   m3      INVx2_ASAP7_75t_L
Xicp0  0 vdd_drive icp0s icp0    INVx2_ASAP7_75t_L
Xicp1  0 vdd_drive icp1s icp1    INVx2_ASAP7_75t_L
Xicp2  0 vdd_drive icp2s icp2    INVx2_ASAP7_75t_L
Xcpen  0 vdd_drive cpens cp_en   INVx2_ASAP7_75t_L
Xhold  0 vdd_drive holds hold    INVx2_ASAP7_75t_L
Xpre   0 vdd_drive pres  preset  INVx2_ASAP7_75t_L
Xen    0 vdd_drive ens   osc_en  INVx2_ASAP7_75t_L
Xrst   0 vdd_drive rsts  div_rst INVx2_ASAP7_75t_L
Xd0    0 vdd_drive d0s   d0      INVx2_ASAP7_75t_L
Xd1    0 vdd_drive d1s   d1      INVx2_ASAP7_75t_L
Xd2    0 vdd_drive d2s   d2      INVx2_ASAP7_75t_L
Xd3    0 vdd_drive d3s   d3      INVx2_ASAP7_75t_L
Xd4    0 vdd_drive d4s   d4      INVx2_ASAP7_75t_L

* ------------------------------------------------------------------------------
* PLL and loads
* ------------------------------------------------------------------------------

Xpll ref b0 b1 b2 m0 m1 m2 m3 icp0 icp1 icp2 cp_en hold preset osc_en div_rst d0 d1 d2 d3 d4
+ clk_out fb early vdd 0 pll
Cw_fb    fb    0 {wire_cap}
Cw_early early 0 {wire_cap}

* tile load, 20 fF of kit inputs and wire
Xtile1 0 vdd_drive clk_out tile1 INVx8_ASAP7_75t_L
Xtile2 0 vdd_drive clk_out tile2 INVx8_ASAP7_75t_L
Ctile  clk_out 0 10.4f

* filter at the starting point
.ic v(xpll.vctrl)={vctrl_start} v(xpll.xlfilt.held)={vctrl_start}

.control
set wr_singlescale
set wr_vecnames
set numdgt=15
save v(ref) v(xpll.refd) v(fb) v(clk_out) v(xpll.div_hold) v(xpll.osc_on) v(hold) v(cp_en)
+ v(xpll.vctrl) v(xpll.xlfilt.held) v(xpll.up) v(xpll.dn) v(early)
tran 1p $&stop_time 0 $&max_step
wrdata wake.txt v(ref) v(xpll.refd) v(fb) v(clk_out) v(xpll.div_hold) v(xpll.osc_on) v(hold)
+ v(cp_en) v(xpll.vctrl) v(xpll.xlfilt.held) v(xpll.up) v(xpll.dn) v(early)
rusage
quit
.endc

.end
