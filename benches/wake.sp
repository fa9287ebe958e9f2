whole transistor PLL with pll_ctrl through standby and wake
* ------------------------------------------------------------------------------
* wake.sp   transistor PLL with pll_ctrl through standby and wake
* ------------------------------------------------------------------------------

* wake.inc is written by the wake bench. It holds the starting voltages, the
* first reference edge, the run's times and options. pll_ctrl_wake, the
* compiled wrapper around pll_ctrl, lies in the run folder beside it.
.include wake.inc

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------

Vpll   vdd       0 {vdd}
Vdrive vdd_drive 0 {vdd}

* reference from its first edge on, through a kit inverter
Vref   refs  0 pulse({vdd} 0 {ref_first} 20p 20p {period/2 - 20p} {period})
Xref   0 vdd_drive refs ref INVx2_ASAP7_75t_L

* ------------------------------------------------------------------------------
* Logic
* ------------------------------------------------------------------------------

* ref and fb enter at vdd/2, with the shortest delay the bridge allows
Asense [ref fb] [ref_d fb_d] sense
.model sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12

* pll_ctrl in Icarus. Each output but the inverted div_rst_n is inverted
* here, so that the kit inverter after its bridge gives the logic's level.
Alogic [ref_d fb_d]
+ [~b0_d ~b1_d ~b2_d ~m0_d ~m1_d ~m2_d ~m3_d ~icp0_d ~icp1_d ~icp2_d
+  ~cp_en_d ~hold_d ~preset_d ~osc_en_d div_rst_d] logic
.model logic d_cosim simulation="ivlng" sim_args=["pll_ctrl_wake"] delay=1e-12

* levels with 20 ps edges onto the kit inverters
Alevel [b0_d b1_d b2_d m0_d m1_d m2_d m3_d icp0_d icp1_d icp2_d
+  cp_en_d hold_d preset_d osc_en_d div_rst_d]
+ [b0s b1s b2s m0s m1s m2s m3s icp0s icp1s icp2s cpens holds pres ens rsts] level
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

* ------------------------------------------------------------------------------
* PLL and loads
* ------------------------------------------------------------------------------

Xpll ref b0 b1 b2 m0 m1 m2 m3 icp0 icp1 icp2 cp_en hold preset osc_en div_rst clk_out fb vdd 0 pll
Cw_fb  fb 0 {wire_cap}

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
save v(ref) v(fb) v(clk_out) v(div_rst) v(osc_en) v(hold) v(cp_en) v(xpll.vctrl) v(xpll.xlfilt.held)
tran 1p $&stop_time 0 $&max_step
wrdata wake.txt v(ref) v(fb) v(clk_out) v(div_rst) v(osc_en) v(hold) v(cp_en) v(xpll.vctrl) v(xpll.xlfilt.held)
rusage
quit
.endc

.end
