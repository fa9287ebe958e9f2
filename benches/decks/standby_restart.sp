held filter, ring start and divider release on wake
* ------------------------------------------------------------------------------
* standby_restart.sp   held filter, ring start and divider release on wake
* ------------------------------------------------------------------------------

* standby_restart.inc is written by the standby bench. It holds the starting
* voltages, the codes, the delay line's code, the kit drivers of ref, hold,
* osc_en and div_rst at the logic's delays, the run's times and options.
.include standby_restart.inc

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

Vpll   vdd       0 {vdd}
Vdrive vdd_drive 0 {vdd}

* ------------------------------------------------------------------------------
* Filter holding and releasing, pump disabled
* ------------------------------------------------------------------------------

* The pump stays disabled through the run. Its first pulse could start no
* earlier than the first fb edge, so the second fb edge measures the free ring.
Xbias  nbias vmid vdd 0                                        bias
Xlfilt vctrl hold preset vmid nbias vdd 0                      lfilt
Xcp    up upb dn dnb icp0 icp1 icp2 cp_en nbias vctrl vdd 0    cp

* ------------------------------------------------------------------------------
* Oscillator, buffer, dividers and detector
* ------------------------------------------------------------------------------

Xvco   vctrl b0 b1 b2 osc_on tap vdd 0                         vco
Xobuf  tap clk_out clk_div vdd 0                               obuf
Xdiv2  clk_div div_hold half vdd 0                             div2
Xdivm  half m0 m1 m2 m3 div_hold fb vdd 0                      divm
Xpfd   refd fb pfd_rst up upb dn dnb vdd 0                     pfd

* reference delay and restart retiming, as in the top level
Xrefdel   ref d0 d1 d2 d3 d4 refd vdd 0                        refdel
Xrestart  ref refd osc_en div_rst fb osc_on div_hold pfd_rst early vdd 0
+         restart
Xsync     0 vdd ref early sync DFFHQNx1_ASAP7_75t_L             $ the logic's first synchroniser flop
Cw_early  early 0 {wire_cap}

* The flops' latches leave the operating point undecided when cold. The
* nodesets lead it toward the standby levels, ring stopped and dividers and
* detector held, and the first ref edge, 20 ps into the run, sets them.
.nodeset v(xrestart.enable_q)=0 v(xrestart.reset_b)=0 v(pfd_rst)={vdd}
+ v(xrestart.late_b)={vdd} v(sync)={vdd}

* tile load, 20 fF of kit inputs and wire
Xtile1 0 vdd_drive clk_out tile1 INVx8_ASAP7_75t_L
Xtile2 0 vdd_drive clk_out tile2 INVx8_ASAP7_75t_L
Ctile  clk_out 0 10.4f

* ------------------------------------------------------------------------------
* Wire load
* ------------------------------------------------------------------------------

Cw_nbias   nbias   0 {wire_cap}
Cw_vmid    vmid    0 {wire_cap}
Cw_vctrl   vctrl   0 {wire_cap}
Cw_tap     tap     0 {wire_cap}
Cw_div     clk_div 0 {wire_cap}
Cw_half    half    0 {wire_cap}
Cw_fb      fb      0 {wire_cap}
Cw_up      up      0 {wire_cap}
Cw_upb     upb     0 {wire_cap}
Cw_dn      dn      0 {wire_cap}
Cw_dnb     dnb     0 {wire_cap}
Cw_div_rst div_rst 0 {wire_cap}
Cw_osc_en  osc_en  0 {wire_cap}
Cw_refd    refd    0 {wire_cap}
Cw_osc_on  osc_on  0 {wire_cap}
Cw_hold    div_hold 0 {wire_cap}
Cw_prst    pfd_rst 0 {wire_cap}

* The stopped part's operating point comes by source stepping alone and a
* 1 ns pseudo-transient, set by optran, as the noise decks' do. Direct Newton
* and gmin stepping found none at ss, 100 C, N = 10 for one follower seed.
* The run comes in two parts. The stopped part starts from the held node
* alone, whose .ic the include holds, so that the operating point puts vctrl
* and the middle node at the follower's output, offset included. It runs at a
* coarse step to just before the release and writes every node. The started
* part takes those voltages as .ic lines in its include, at the transistor
* step, from that time on.
.csparam stopped_part = {stopped_part}

.control
set wr_singlescale
set wr_vecnames
set numdgt=15
if stopped_part
  set filetype=binary
  optran 0 0 1 1p 1n 0
  tran 1p $&stop_time 0 $&max_step
  write standby_stopped.raw
else
  save v(ref) v(refd) v(fb) v(clk_out) v(div_hold) v(osc_on) v(hold) v(vctrl) v(xlfilt.held)
+ v(up) v(dn) v(early) v(pfd_rst)
  tran 1p $&stop_time 0 $&max_step
end
wrdata standby_restart.txt v(ref) v(refd) v(fb) v(clk_out) v(div_hold) v(osc_on) v(hold)
+ v(vctrl) v(xlfilt.held) v(up) v(dn) v(early) v(pfd_rst)
rusage
quit
.endc

.end
