lfilt block bench
* ------------------------------------------------------------------------------
* lfilt.sp   preset, hold droop and injection in standby
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------

Vdd   vdd 0 {vdd}
Xbias nbias vmid vdd 0 bias

* ------------------------------------------------------------------------------
* Controls through kit inverters
* ------------------------------------------------------------------------------

* preset 0 to 0.6 us from an empty filter, hold 1 us to 11 us
Vpren  presetn 0 pwl(0 0 0.6u 0 0.60002u {vdd})
Vholdn holdn   0 pwl(0 {vdd} 1u {vdd} 1.00002u 0 11u 0 11.00002u {vdd})
Vlow   low     0 0
Vhigh  high    0 {vdd}
Xdpre  0 vdd presetn preset INVx1_ASAP7_75t_L
Xdhold 0 vdd holdn   hold   INVx1_ASAP7_75t_L

* pump off and oscillator stopped, as in standby
Xdup   0 vdd high up   INVx2_ASAP7_75t_L
Xdupb  0 vdd low  upb  INVx2_ASAP7_75t_L
Xddn   0 vdd high dn   INVx2_ASAP7_75t_L
Xddnb  0 vdd low  dnb  INVx2_ASAP7_75t_L
Xden   0 vdd high en   INVx1_ASAP7_75t_L
Xdc0   0 vdd low  icp0 INVx1_ASAP7_75t_L
Xdc1   0 vdd low  icp1 INVx1_ASAP7_75t_L
Xdc2   0 vdd high icp2 INVx1_ASAP7_75t_L
Xdosc  0 vdd high oscen INVx1_ASAP7_75t_L
Xdb0   0 vdd low  b0   INVx1_ASAP7_75t_L
Xdb1   0 vdd high b1   INVx1_ASAP7_75t_L
Xdb2   0 vdd high b2   INVx1_ASAP7_75t_L

* ------------------------------------------------------------------------------
* Filter between the pump and the oscillator
* ------------------------------------------------------------------------------

Xcp   up upb dn dnb icp0 icp1 icp2 en nbias vctrl vdd 0 cp
Xfilt vctrl hold preset vmid nbias vdd 0 lfilt
Xvco  vctrl b0 b1 b2 oscen tap vdd 0 vco

.ic v(vctrl)=0 v(xfilt.held)=0 v(xfilt.zero)=0 v(xfilt.middle)=0
.options method=trap rshunt=1e12

.control
tran 1n 11.5u 0 5n
let supply = v(vdd)[0]

* preset
meas tran vmid_v    avg v(vmid) from=0.5u to=0.6u
let level63 = 0.632*vmid_v
let level90 = 0.9*vmid_v
meas tran preset63  when v(xfilt.held)=$&level63 rise=1
meas tran preset90  when v(xfilt.held)=$&level90 rise=1
meas tran vmid_min  min v(vmid) from=0 to=0.6u
let preset_tau_ns = preset63*1e9
let preset90_ns   = preset90*1e9
let vmid_dip_mv   = (vmid_v - vmid_min)*1e3

* normal mode drift, follower detached
meas tran drift_start find v(vctrl) at=0.8u
meas tran drift_end   find v(vctrl) at=0.99u
let normal_drift_mv_us = (drift_end - drift_start)*1e3/0.19

* hold, then release
meas tran held_before  find v(xfilt.held) at=0.99u
meas tran held_open    find v(xfilt.held) at=1.05u
meas tran held_late    find v(xfilt.held) at=10.99u
meas tran held_after   find v(xfilt.held) at=11.4u
meas tran vctrl_late   find v(vctrl)      at=10.99u
meas tran vctrl_after  find v(vctrl)      at=11.4u
let open_step_mv   = (held_open - held_before)*1e3
let hold_drift_mv  = (held_late - held_before)*1e3
let droop_mv       = (held_after - held_before)*1e3
let follower_mv    = (vctrl_late - held_late)*1e3
let vctrl_step_mv  = (vctrl_after - held_before)*1e3

print vmid_v preset_tau_ns preset90_ns vmid_dip_mv normal_drift_mv_us
print open_step_mv hold_drift_mv droop_mv follower_mv vctrl_step_mv
rusage
quit
.endc

.end
