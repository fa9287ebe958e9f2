whole transistor loop started in lock
* ------------------------------------------------------------------------------
* loop_cycles.sp   transistor PLL, open loop or a few cycles
* ------------------------------------------------------------------------------

* The same deck serves the closed runs, where cp_en rises before the first
* reference edge, and the open-loop runs, where the bench puts pll_open in
* place of pll: the detector held in reset on its refd and fb loads and no
* pump. The filter starts at vctrl_start, where the pump's absence leaves it
* to within leakage.
* loop_cycles.inc is written by the loop bench. It holds the codes, the
* times below, the run's options, and the kit drivers of ref, osc_en and
* div_rst. The restart block retimes osc_en and div_rst on rising ref edges,
* so ref gives one short pulse that starts the ring, one that releases the
* dividers, and then the periodic reference.

.include loop_cycles.inc

* ------------------------------------------------------------------------------
* Supplies, codes and controls
* ------------------------------------------------------------------------------

Vpll   vdd       0 {vdd}
Vdrive vdd_drive 0 {vdd}

* codes through kit inverters, so each source is inverted
Vb0    b0s   0 {vdd*(1 - bit_b0)}
Vb1    b1s   0 {vdd*(1 - bit_b1)}
Vb2    b2s   0 {vdd*(1 - bit_b2)}
Vm0    m0s   0 {vdd*(1 - bit_m0)}
Vm1    m1s   0 {vdd*(1 - bit_m1)}
Vm2    m2s   0 {vdd*(1 - bit_m2)}
Vm3    m3s   0 {vdd*(1 - bit_m3)}
Vicp0  icp0s 0 0
Vicp1  icp1s 0 {vdd}
Vicp2  icp2s 0 {vdd}
Vhold  holds 0 {vdd}
Vpre   pres  0 {vdd}
Xb0    0 vdd_drive b0s   b0    INVx2_ASAP7_75t_L
Xb1    0 vdd_drive b1s   b1    INVx2_ASAP7_75t_L
Xb2    0 vdd_drive b2s   b2    INVx2_ASAP7_75t_L
Xm0    0 vdd_drive m0s   m0    INVx2_ASAP7_75t_L
Xm1    0 vdd_drive m1s   m1    INVx2_ASAP7_75t_L
Xm2    0 vdd_drive m2s   m2    INVx2_ASAP7_75t_L
Xm3    0 vdd_drive m3s   m3    INVx2_ASAP7_75t_L
Xicp0  0 vdd_drive icp0s icp0  INVx2_ASAP7_75t_L     $ pump code 1, 10 uA
Xicp1  0 vdd_drive icp1s icp1  INVx2_ASAP7_75t_L
Xicp2  0 vdd_drive icp2s icp2  INVx2_ASAP7_75t_L
Xhold  0 vdd_drive holds hold  INVx2_ASAP7_75t_L
Xpre   0 vdd_drive pres  preset INVx2_ASAP7_75t_L

* reference delay code, static
Vd0    d0s   0 {vdd*(1 - bit_d0)}
Vd1    d1s   0 {vdd*(1 - bit_d1)}
Vd2    d2s   0 {vdd*(1 - bit_d2)}
Vd3    d3s   0 {vdd*(1 - bit_d3)}
Vd4    d4s   0 {vdd*(1 - bit_d4)}
Xd0    0 vdd_drive d0s   d0    INVx2_ASAP7_75t_L
Xd1    0 vdd_drive d1s   d1    INVx2_ASAP7_75t_L
Xd2    0 vdd_drive d2s   d2    INVx2_ASAP7_75t_L
Xd3    0 vdd_drive d3s   d3    INVx2_ASAP7_75t_L
Xd4    0 vdd_drive d4s   d4    INVx2_ASAP7_75t_L

* pump enable, a rising level
Vcpen  cpens 0 pwl(0 {vdd} {pump_on} {vdd} {pump_on + 20p} 0)
Xcpen  0 vdd_drive cpens cp_en   INVx2_ASAP7_75t_L

* ------------------------------------------------------------------------------
* PLL and loads
* ------------------------------------------------------------------------------

* one line, so that the open-loop runs can swap the subcircuit's name
Xpll ref b0 b1 b2 m0 m1 m2 m3 icp0 icp1 icp2 cp_en hold preset osc_en div_rst d0 d1 d2 d3 d4 clk_out fb early vdd 0 pll
Cw_fb    fb    0 {wire_cap}
Cw_early early 0 {wire_cap}

* tile load, 20 fF of kit inputs and wire
Xtile1 0 vdd_drive clk_out tile1 INVx8_ASAP7_75t_L
Xtile2 0 vdd_drive clk_out tile2 INVx8_ASAP7_75t_L
Ctile  clk_out 0 10.4f

* filter at the starting point
.ic v(xpll.vctrl)={vctrl_start} v(xpll.xlfilt.held)={vctrl_start}

* The ring's start kicks vctrl 0.4 mV low, and it recovers through r_zero
* over about 7 ns, which moved the open-loop drift by 0.2 ps a cycle between
* windows. A 10 mS clamp to vctrl_start takes the kick until the release,
* and lets go over 20 ps.
Vclamp clamp 0 pwl(0 1 {release} 1 {release + 20p} 0)
Bclamp 0 xpll.vctrl i = {10m}*v(clamp)*({vctrl_start} - v(xpll.vctrl))

.control
set wr_singlescale
set wr_vecnames
set numdgt=15
tran 1p $&stop_time 0 $&max_step
wrdata cycles.txt v(ref) v(xpll.refd) v(fb) v(clk_out) v(xpll.osc_on) v(xpll.div_hold) v(xpll.pfd_rst) v(xpll.vctrl) v(xpll.xlfilt.held) i(vpll)
rusage
quit
.endc

.end
