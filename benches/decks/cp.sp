cp block bench
* ------------------------------------------------------------------------------
* cp.sp   pump current, turn-on, pin load and leakage
* ------------------------------------------------------------------------------

.param code_bit0 = 1
.param code_bit1 = 1
.param code_bit2 = 0
.param v_low     = 0.15
.param v_high    = {vdd - 0.15}

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------

Vdd   vdd   0 {vdd}
Vpump vpump 0 {vdd}
Xbias nbias vmid vdd 0 bias

* ------------------------------------------------------------------------------
* Detector-like drive
* ------------------------------------------------------------------------------

* both for 30 ps at 1.0 ns, up 2.0 to 3.0 ns, dn 4.0 to 5.0 ns, en low at 6.0 ns
Vupn   upn   0 pwl(0 {vdd} 1n {vdd} 1.01n 0 1.03n 0 1.04n {vdd} 2n {vdd} 2.01n 0 3n 0 3.01n {vdd})
Vupp   upp   0 pwl(0 0 1n 0 1.01n {vdd} 1.03n {vdd} 1.04n 0 2n 0 2.01n {vdd} 3n {vdd} 3.01n 0)
Vdnn   dnn   0 pwl(0 {vdd} 1n {vdd} 1.01n 0 1.03n 0 1.04n {vdd} 4n {vdd} 4.01n 0 5n 0 5.01n {vdd})
Vdnp   dnp   0 pwl(0 0 1n 0 1.01n {vdd} 1.03n {vdd} 1.04n 0 4n 0 4.01n {vdd} 5n {vdd} 5.01n 0)
Venn   enn   0 pwl(0 0 6n 0 6.02n {vdd})
Vcode0 coden0 0 {(1 - code_bit0)*vdd}
Vcode1 coden1 0 {(1 - code_bit1)*vdd}
Vcode2 coden2 0 {(1 - code_bit2)*vdd}

* measured instance, 2-fin drivers as in the detector
Xdup   0 vdd upn  updrv  INVx2_ASAP7_75t_L
Xdupb  0 vdd upp  upbdrv INVx2_ASAP7_75t_L
Xddn   0 vdd dnn  dndrv  INVx2_ASAP7_75t_L
Xddnb  0 vdd dnp  dnbdrv INVx2_ASAP7_75t_L
Vpinup  updrv  up  0
Vpinupb upbdrv upb 0
Vpindn  dndrv  dn  0
Vpindnb dnbdrv dnb 0

* window-end instances
Xeup   0 vdd upn  up2  INVx2_ASAP7_75t_L
Xeupb  0 vdd upp  upb2 INVx2_ASAP7_75t_L
Xedn   0 vdd dnn  dn2  INVx2_ASAP7_75t_L
Xednb  0 vdd dnp  dnb2 INVx2_ASAP7_75t_L

Xden   0 vdd enn    en   INVx1_ASAP7_75t_L
Xdc0   0 vdd coden0 icp0 INVx1_ASAP7_75t_L
Xdc1   0 vdd coden1 icp1 INVx1_ASAP7_75t_L
Xdc2   0 vdd coden2 icp2 INVx1_ASAP7_75t_L

* ------------------------------------------------------------------------------
* Pumps, output held at three points of the window
* ------------------------------------------------------------------------------

Xmid  up  upb  dn  dnb  icp0 icp1 icp2 en nbias outmid  vpump 0 cp
Xlow  up2 upb2 dn2 dnb2 icp0 icp1 icp2 en nbias outlow  vpump 0 cp
Xhigh up2 upb2 dn2 dnb2 icp0 icp1 icp2 en nbias outhigh vpump 0 cp
Vmid  outmid  0 {vdd/2}
Vlow  outlow  0 {v_low}
Vhigh outhigh 0 {v_high}

.options method=trap rshunt=1e12
.nodeset v(nbias)=0.19 v(xbias.mirror)=0.49

.control
tran 0.5p 8.5n 0 1p
let supply = v(vdd)[0]
let half   = supply/2

* currents, positive out of the pump for up
meas tran up_mid   avg i(Vmid)  from=2.5n to=3.0n
meas tran dn_mid   avg i(Vmid)  from=4.5n to=5.0n
meas tran up_low   avg i(Vlow)  from=2.5n to=3.0n
meas tran dn_low   avg i(Vlow)  from=4.5n to=5.0n
meas tran up_high  avg i(Vhigh) from=2.5n to=3.0n
meas tran dn_high  avg i(Vhigh) from=4.5n to=5.0n
let up_ua_mid  = up_mid*1e6
let dn_ua_mid  = -dn_mid*1e6
let up_ua_low  = up_low*1e6
let dn_ua_low  = -dn_low*1e6
let up_ua_high = up_high*1e6
let dn_ua_high = -dn_high*1e6
let mismatch_pct_mid  = 200*(up_ua_mid - dn_ua_mid)/(up_ua_mid + dn_ua_mid)
let mismatch_pct_low  = 200*(up_ua_low - dn_ua_low)/(up_ua_low + dn_ua_low)
let mismatch_pct_high = 200*(up_ua_high - dn_ua_high)/(up_ua_high + dn_ua_high)

* turn-on, pin edge to 90% of the settled current
let up_on_level = 0.9*up_mid
let dn_on_level = 0.9*dn_mid
meas tran up_edge when v(up)=$&half rise=1 td=1.9n
meas tran dn_edge when v(dn)=$&half rise=1 td=3.9n
meas tran up_on   when i(Vmid)=$&up_on_level rise=1 td=1.9n
meas tran dn_on   when i(Vmid)=$&dn_on_level fall=1 td=3.9n
let up_turn_on_ps = (up_on - up_edge)*1e12
let dn_turn_on_ps = (dn_on - dn_edge)*1e12

* net charge of a 30 ps pulse on both
meas tran both_charge integ i(Vmid) from=0.95n to=1.9n
let both_charge_fc = both_charge*1e15

* pin load, charge of one rising edge over vdd
meas tran pin_up   integ i(Vpinup)  from=1.95n to=2.25n
meas tran pin_upb  integ i(Vpinupb) from=2.95n to=3.25n
meas tran pin_dn   integ i(Vpindn)  from=3.95n to=4.25n
meas tran pin_dnb  integ i(Vpindnb) from=4.95n to=5.25n
let pin_up_ff  = pin_up/supply*1e15
let pin_upb_ff = pin_upb/supply*1e15
let pin_dn_ff  = pin_dn/supply*1e15
let pin_dnb_ff = pin_dnb/supply*1e15

* leakage into out, idle and with en low
meas tran idle_mid  avg i(Vmid)  from=0.5n to=0.95n
meas tran off_mid   avg i(Vmid)  from=7.5n to=8.5n
meas tran off_low   avg i(Vlow)  from=7.5n to=8.5n
meas tran off_high  avg i(Vhigh) from=7.5n to=8.5n
let idle_na_mid = idle_mid*1e9
let off_na_mid  = off_mid*1e9
let off_na_low  = off_low*1e9
let off_na_high = off_high*1e9

* static power of one pump, en high and idle
meas tran pump_supply avg i(Vpump) from=0.5n to=0.95n
let pump_uw = -pump_supply*supply/3*1e6

print up_ua_mid dn_ua_mid up_ua_low dn_ua_low up_ua_high dn_ua_high
print mismatch_pct_mid mismatch_pct_low mismatch_pct_high
print up_turn_on_ps dn_turn_on_ps both_charge_fc
print pin_up_ff pin_upb_ff pin_dn_ff pin_dnb_ff
print idle_na_mid off_na_mid off_na_low off_na_high pump_uw
rusage
quit
.endc

.end
