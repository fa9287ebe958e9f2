held filter voltage through standby and wake
* ------------------------------------------------------------------------------
* standby_hold.sp   held filter voltage over standby and wake
* ------------------------------------------------------------------------------

* standby_hold.inc is written by the standby bench. It holds the lock point,
* the kit drivers of the codes and of hold, the run's times and options.
.include standby_hold.inc

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

Vpll   vdd       0 {vdd}
Vdrive vdd_drive 0 {vdd}

* ------------------------------------------------------------------------------
* Filter with its pump, bias and oscillator input
* ------------------------------------------------------------------------------

* The pump is disabled with both switches at their idle levels, and the ring
* is stopped, as in standby. Both load vctrl with their leakage alone.
Xbias  nbias vmid vdd 0                                        bias
Xlfilt vctrl hold preset vmid nbias vdd 0                      lfilt
Xcp    up upb dn dnb icp0 icp1 icp2 cp_en nbias vctrl vdd 0    cp
Xvco   vctrl b0 b1 b2 osc_en tap vdd 0                         vco

* ------------------------------------------------------------------------------
* Wire load
* ------------------------------------------------------------------------------

Cw_nbias nbias 0 {wire_cap}
Cw_vmid  vmid  0 {wire_cap}
Cw_vctrl vctrl 0 {wire_cap}
Cw_tap   tap   0 {wire_cap}

* filter at the lock point
.ic v(vctrl)={vlock} v(xlfilt.held)={vlock}

.control
set wr_singlescale
set wr_vecnames
set numdgt=15
save v(vctrl) v(xlfilt.held) v(hold)
tran $&first_step $&stop_time 0 $&max_step
wrdata standby_hold.txt v(vctrl) v(xlfilt.held) v(hold)
rusage
quit
.endc

.end
