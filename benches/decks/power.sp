supply power of each PLL block in lock
* ------------------------------------------------------------------------------
* power.sp   supply power of each PLL block in lock
* ------------------------------------------------------------------------------

* The blocks of the top level, each on its own supply, with its wire load.
* power.inc is written by the power bench. It holds the codes, the times of
* the ten-cycle run of the loop bench, the run's options and its length, and
* the kit drivers of ref, osc_en and div_rst, as the loop bench writes them.

.include power.inc

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

Vbias  vdd_bias  0 {vdd}
Vlfilt vdd_lfilt 0 {vdd}
Vpfd   vdd_pfd   0 {vdd}
Vcp    vdd_cp    0 {vdd}
Vvco   vdd_vco   0 {vdd}
Vobuf  vdd_obuf  0 {vdd}
Vdiv2  vdd_div2  0 {vdd}
Vdivm  vdd_divm  0 {vdd}
Vrefdel  vdd_refdel  0 {vdd}
Vrestart vdd_restart 0 {vdd}
Vtile  vdd_tile  0 {vdd}
Vdrive vdd_drive 0 {vdd}

* ------------------------------------------------------------------------------
* Codes and controls
* ------------------------------------------------------------------------------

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
* Blocks of the top level
* ------------------------------------------------------------------------------

* bias and filter
Xbias  nbias vmid vdd_bias 0                                       bias
Xlfilt vctrl hold preset vmid nbias vdd_lfilt 0                    lfilt

* reference delay and restart retiming
Xrefdel   ref d0 d1 d2 d3 d4 refd vdd_refdel 0                    refdel
Xrestart  ref refd osc_en div_rst fb osc_on div_hold pfd_rst early vdd_restart 0 restart

* detector and pump
Xpfd   refd fb pfd_rst up upb dn dnb vdd_pfd 0                     pfd
Xcp    up upb dn dnb icp0 icp1 icp2 cp_en nbias vctrl vdd_cp 0     cp

* oscillator and buffer
Xvco   vctrl b0 b1 b2 osc_on tap vdd_vco 0                         vco
Xobuf  tap clk_out clk_div vdd_obuf 0                              obuf

* dividers
Xdiv2  clk_div div_hold half vdd_div2 0                            div2
Xdivm  half m0 m1 m2 m3 div_hold fb vdd_divm 0                     divm

* wire load of the top level and of fb
Cw_up    up      0 {wire_cap}
Cw_upb   upb     0 {wire_cap}
Cw_dn    dn      0 {wire_cap}
Cw_dnb   dnb     0 {wire_cap}
Cw_nbias nbias   0 {wire_cap}
Cw_vmid  vmid    0 {wire_cap}
Cw_vctrl vctrl   0 {wire_cap}
Cw_tap   tap     0 {wire_cap}
Cw_div   clk_div 0 {wire_cap}
Cw_half  half    0 {wire_cap}
Cw_refd  refd    0 {wire_cap}
Cw_osc   osc_on  0 {wire_cap}
Cw_hold  div_hold 0 {wire_cap}
Cw_prst  pfd_rst 0 {wire_cap}
Cw_fb    fb      0 {wire_cap}
Cw_early early   0 {wire_cap}

* ------------------------------------------------------------------------------
* Tile load
* ------------------------------------------------------------------------------

* 20 fF of kit inputs and wire, on its own supply
Xtile1 0 vdd_tile clk_out tile1 INVx8_ASAP7_75t_L
Xtile2 0 vdd_tile clk_out tile2 INVx8_ASAP7_75t_L
Ctile  clk_out 0 10.4f

* filter at the starting point
.ic v(vctrl)={vctrl_start} v(xlfilt.held)={vctrl_start}

.control
set wr_singlescale
set wr_vecnames
set numdgt=15
save v(ref) v(refd) v(fb) v(clk_out) v(osc_on) v(div_hold) v(pfd_rst) v(vctrl) v(xlfilt.held) i(vbias) i(vlfilt) i(vrefdel) i(vrestart) i(vpfd) i(vcp) i(vvco) i(vobuf) i(vdiv2) i(vdivm) i(vtile) i(vdrive)
tran 1p $&stop_time 0 $&max_step
wrdata power.txt v(ref) v(refd) v(fb) v(clk_out) v(osc_on) v(div_hold) v(pfd_rst) v(vctrl) v(xlfilt.held) i(vbias) i(vlfilt) i(vrefdel) i(vrestart) i(vpfd) i(vcp) i(vvco) i(vobuf) i(vdiv2) i(vdivm) i(vtile) i(vdrive)
rusage
quit
.endc

.end
