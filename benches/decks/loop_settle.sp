closed loop settling with behavioural oscillator and dividers
* ------------------------------------------------------------------------------
* loop_settle.sp   phase step on transistor detector, pump and filter
* ------------------------------------------------------------------------------

* The reference delay line, detector, pump, filter and bias are the
* transistor blocks. The oscillator and the divide-by-N are one behavioural
* phase fitted at the corner. The detector compares refd, the delayed
* reference, with fb, as in the top level. loop_settle.inc is written by the
* loop bench. It holds the parameters below, the reference source with its
* phase step and the run's options.

.include loop_settle.inc

* ------------------------------------------------------------------------------
* Supplies and controls
* ------------------------------------------------------------------------------

Vpll   vdd       0 {vdd}
Vdrive vdd_drive 0 {vdd}

* pump code 1 and static controls through kit inverters, so each source is inverted
Vicp0  icp0s 0 0
Vicp1  icp1s 0 {vdd}
Vicp2  icp2s 0 {vdd}
Vhold  holds 0 {vdd}
Vpre   pres  0 {vdd}
Xicp0  0 vdd_drive icp0s icp0   INVx2_ASAP7_75t_L
Xicp1  0 vdd_drive icp1s icp1   INVx2_ASAP7_75t_L
Xicp2  0 vdd_drive icp2s icp2   INVx2_ASAP7_75t_L
Xhold  0 vdd_drive holds hold   INVx2_ASAP7_75t_L
Xpre   0 vdd_drive pres  preset INVx2_ASAP7_75t_L

* reference delay code, static
Vd0    d0s   0 {vdd*(1 - bit_d0)}
Vd1    d1s   0 {vdd*(1 - bit_d1)}
Vd2    d2s   0 {vdd*(1 - bit_d2)}
Vd3    d3s   0 {vdd*(1 - bit_d3)}
Vd4    d4s   0 {vdd*(1 - bit_d4)}
Xd0    0 vdd_drive d0s   d0     INVx2_ASAP7_75t_L
Xd1    0 vdd_drive d1s   d1     INVx2_ASAP7_75t_L
Xd2    0 vdd_drive d2s   d2     INVx2_ASAP7_75t_L
Xd3    0 vdd_drive d3s   d3     INVx2_ASAP7_75t_L
Xd4    0 vdd_drive d4s   d4     INVx2_ASAP7_75t_L

* release, with the pump enabled at the same time, and the reference
Vrst   rsts  0 pwl(0 0 {release} 0 {release + 20p} {vdd})
Vcpen  cpens 0 pwl(0 {vdd} {release} {vdd} {release + 20p} 0)
Xrst   0 vdd_drive rsts  div_rst INVx2_ASAP7_75t_L
Xcpen  0 vdd_drive cpens cp_en   INVx2_ASAP7_75t_L
Xref   0 vdd_drive refs  ref     INVx2_ASAP7_75t_L

* Breakpoints every 10 ps around each reference edge keep the step short
* through the detector's pulses, where longer steps stopped on a timestep too
* small, and let it grow between them. pace drives nothing.
Rpace  pace  0 {1k*res_scale}

* ------------------------------------------------------------------------------
* Transistor blocks
* ------------------------------------------------------------------------------

Xbias  nbias vmid vdd 0                                        bias
Xlfilt vctrl hold preset vmid nbias vdd 0                      lfilt
Xrefdel ref d0 d1 d2 d3 d4 refd vdd 0                          refdel
Xpfd   refd fb div_rst up upb dn dnb vdd 0                     pfd
Xcp    up upb dn dnb icp0 icp1 icp2 cp_en nbias vctrl vdd 0    cp

* The restart block's cells as they load the top level: on ref the two
* retiming flops' clocks, on refd the release flop's clock and the inverter
* before the sampler's D. The flops are held in reset, so the operating point
* has one answer and they never switch but on these edges.
Xload_enable  0 vdd ref  0    0   vdd load_q1 DFFASRHQNx1_ASAP7_75t_L
Xload_reset   0 vdd ref  0    0   vdd load_q2 DFFASRHQNx1_ASAP7_75t_L
Xload_release 0 vdd refd 0    0   vdd load_q3 DFFASRHQNx1_ASAP7_75t_L
Xload_sampler 0 vdd refd load_q4 INVx1_ASAP7_75t_L

* ------------------------------------------------------------------------------
* Oscillator and divider as one phase
* ------------------------------------------------------------------------------

* cycles is the divided oscillator's phase in fb periods, the integral of the
* fitted line f(vctrl)/N, held while div_rst is high. fb rises as cycles passes
* each whole number, with a 10 to 90% edge of fb_edge, and falls fb_width
* later. It stays low below -0.25, so its first edge after release is the one
* the bench placed N oscillator periods and the divider delay later. No node
* moves at the oscillator's rate. The short fb pulse keeps both of its edges
* next to the reference edge, where the breakpoints hold the step short.
.param two_pi = 6.283185307179586
.param sharp  = {2.2/(two_pi*f_ref*fb_edge)}
.param width  = {fb_width*f_ref}
Bphase 0 cycles I = {1p/n_ratio}*(f_lock + kvco*(v(vctrl) - vctrl_lock))
+ * 0.5*(1 - tanh((v(div_rst) - vdd/2)/5m))
Cphase cycles 0 1p                       $ a unit of the model, not scaled by corner
Bfb    fb 0 V = {vdd}*0.5*(1 + tanh({sharp}*sin({two_pi}*v(cycles))))
+ * 0.5*(1 - tanh({sharp}*sin({two_pi}*(v(cycles) - {width}))))
+ * 0.5*(1 + tanh(100*(v(cycles) + 0.25)))

* ------------------------------------------------------------------------------
* Wire load
* ------------------------------------------------------------------------------

Cw_up    up    0 {wire_cap}
Cw_upb   upb   0 {wire_cap}
Cw_dn    dn    0 {wire_cap}
Cw_dnb   dnb   0 {wire_cap}
Cw_nbias nbias 0 {wire_cap}
Cw_vmid  vmid  0 {wire_cap}
Cw_vctrl vctrl 0 {wire_cap}
Cw_fb    fb    0 {wire_cap}
Cw_refd  refd  0 {wire_cap}

* start at the lock point
.ic v(vctrl)={vctrl_start} v(xlfilt.held)={vctrl_start} v(cycles)={cycles_start}

.control
set wr_singlescale
set wr_vecnames
set numdgt=15
tran 1p $&stop_time 0 $&max_step
wrdata settle.txt v(ref) v(refd) v(fb) v(vctrl) v(xlfilt.held) v(up) v(dn) v(cycles)
rusage all
quit
.endc

.end
