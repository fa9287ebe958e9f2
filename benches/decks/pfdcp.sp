pfdcp bench: net pump charge with aligned ref and fb
* ------------------------------------------------------------------------------
* pfdcp.sp   detector and pump charge at lock
* ------------------------------------------------------------------------------

* The transistor detector drives the transistor pump at code 1, the loop's code,
* with ref and fb aligned. Each pump's output is held at one point of the
* window through 100 ohms, and the net charge of one reference cycle is written
* as the static phase error that would cancel it at the code's nominal 10 uA.
* The middle pump's net charge is also printed for each of five cycles, so a
* state that changes from cycle to cycle shows. The pfdcp bench holds all
* three pumps at the loop's lock point, each with a seed of its own, and
* writes its own analysis in place of the one below.

.param period    = 4n
.param edge      = 15p
.param first     = 3n
.param hold_low  = 0.2
.param hold_mid  = {vdd/2}
.param hold_high = {vdd-0.2}

* ------------------------------------------------------------------------------
* Supplies and shared drive
* ------------------------------------------------------------------------------

Vdd    vdd    0 {vdd}
Vref   refsrc 0 pulse({vdd} 0 {first} {edge} {edge} {period/2-edge} {period})
Vfb    fbsrc  0 pulse({vdd} 0 {first} {edge} {edge} {period/2-edge} {period})
Vrst   rstsrc 0 pwl(0 0 1n 0 {1n+edge} {vdd})
Venn   enn    0 pwl(0 {vdd} 1.5n {vdd} {1.5n+edge} 0)
Vcode0 coden0 0 0
Vcode1 coden1 0 {vdd}
Vcode2 coden2 0 {vdd}
Xirst 0 vdd rstsrc rst  INVx1_ASAP7_75t_L
Xien  0 vdd enn    en   INVx1_ASAP7_75t_L
Xdc0  0 vdd coden0 icp0 INVx1_ASAP7_75t_L
Xdc1  0 vdd coden1 icp1 INVx1_ASAP7_75t_L
Xdc2  0 vdd coden2 icp2 INVx1_ASAP7_75t_L
Xbias nbias vmid vdd 0 bias

* ------------------------------------------------------------------------------
* One detector and pump per output voltage
* ------------------------------------------------------------------------------

* low end, 0.2 V
Xiref_l 0 vdd refsrc ref_l INVx2_ASAP7_75t_L
Xifb_l  0 vdd fbsrc  fb_l  INVx2_ASAP7_75t_L
Xpfd_l  ref_l fb_l rst up_l upb_l dn_l dnb_l vdd 0 pfd
Xcp_l   up_l upb_l dn_l dnb_l icp0 icp1 icp2 en nbias out_l vdd 0 cp
Rout_l  out_l hold_l 100
Vout_l  hold_l 0 {hold_low}

* middle
Xiref_m 0 vdd refsrc ref_m INVx2_ASAP7_75t_L
Xifb_m  0 vdd fbsrc  fb_m  INVx2_ASAP7_75t_L
Xpfd_m  ref_m fb_m rst up_m upb_m dn_m dnb_m vdd 0 pfd
Xcp_m   up_m upb_m dn_m dnb_m icp0 icp1 icp2 en nbias out_m vdd 0 cp
Rout_m  out_m hold_m 100
Vout_m  hold_m 0 {hold_mid}

* high end, vdd - 0.2 V
Xiref_h 0 vdd refsrc ref_h INVx2_ASAP7_75t_L
Xifb_h  0 vdd fbsrc  fb_h  INVx2_ASAP7_75t_L
Xpfd_h  ref_h fb_h rst up_h upb_h dn_h dnb_h vdd 0 pfd
Xcp_h   up_h upb_h dn_h dnb_h icp0 icp1 icp2 en nbias out_h vdd 0 cp
Rout_h  out_h hold_h 100
Vout_h  hold_h 0 {hold_high}

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

* An ideal source straight on out stopped on a timestep too small at the first
* fb edge, so each output is held through 100 ohms.
.options method=trap rshunt=1e12
.nodeset v(nbias)=0.19 v(xbias.mirror)=0.49

.control
tran 0.5p 20n 0 1p
let half    = v(vdd)[0]/2
let ip_loop = 10e-6

* net charge of the cycle of the 11 ns edge, positive for up
meas tran charge_l integ i(Vout_l) from=10.8n to=11.8n
meas tran charge_m integ i(Vout_m) from=10.8n to=11.8n
meas tran charge_h integ i(Vout_h) from=10.8n to=11.8n
let error_low_ps  = -charge_l/ip_loop*1e12
let error_mid_ps  = -charge_m/ip_loop*1e12
let error_high_ps = -charge_h/ip_loop*1e12
let charge_mid_fc = charge_m*1e15

* middle pump, cycle by cycle from the 3 ns edge, positive for up
meas tran charge_c1 integ i(Vout_m) from=2.8n  to=3.8n
meas tran charge_c2 integ i(Vout_m) from=6.8n  to=7.8n
meas tran charge_c3 integ i(Vout_m) from=10.8n to=11.8n
meas tran charge_c4 integ i(Vout_m) from=14.8n to=15.8n
meas tran charge_c5 integ i(Vout_m) from=18.8n to=19.8n
let charge_fc_c1 = charge_c1*1e15
let charge_fc_c2 = charge_c2*1e15
let charge_fc_c3 = charge_c3*1e15
let charge_fc_c4 = charge_c4*1e15
let charge_fc_c5 = charge_c5*1e15

* reset pulse seen by the pump
meas tran pulse_s trig v(up_m) val=$&half rise=1 td=10.8n targ v(up_m) val=$&half fall=1 td=10.8n
let pulse_ps = pulse_s*1e12

print charge_mid_fc error_low_ps error_mid_ps error_high_ps pulse_ps
print charge_fc_c1 charge_fc_c2 charge_fc_c3 charge_fc_c4 charge_fc_c5
rusage
quit
.endc

.end
