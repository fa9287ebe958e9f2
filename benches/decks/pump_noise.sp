pump output current noise with both sources on
* ------------------------------------------------------------------------------
* pump_noise.sp   pump current noise with both sources on
* ------------------------------------------------------------------------------

* In lock both sources conduct together for the reset pulse of the detector,
* so the pump is held here with up and dn on and out at the lock voltage, and
* .noise gives the current noise into out. The bias block is included, since
* its noise reaches both sources. The default sparse solver is kept, because
* KLU breaks .noise. The operating point is written to op.raw for the
* reader's check of every node.

.include noise_params.inc

* supply, bias and the pump code through kit inverters
Vdd       vdd   0  {vdd}
Xbias     nbias vmid vdd 0 bias
Vlow      low   0  0
Vhigh     high  0  {vdd}
Vc0       c0s   0  {vdd*(1 - (code - 2*floor(code/2)))}
Vc1       c1s   0  {vdd*(1 - (floor(code/2) - 2*floor(code/4)))}
Vc2       c2s   0  {vdd*(1 - floor(code/4))}
Xen       0 vdd low  en   INVx1_ASAP7_75t_L
Xup       0 vdd low  up   INVx1_ASAP7_75t_L
Xupb      0 vdd high upb  INVx1_ASAP7_75t_L
Xdn       0 vdd low  dn   INVx1_ASAP7_75t_L
Xdnb      0 vdd high dnb  INVx1_ASAP7_75t_L
Xc0       0 vdd c0s  icp0 INVx1_ASAP7_75t_L
Xc1       0 vdd c1s  icp1 INVx1_ASAP7_75t_L
Xc2       0 vdd c2s  icp2 INVx1_ASAP7_75t_L

* pump with out held at vctrl
Xcp       up upb dn dnb icp0 icp1 icp2 en nbias out vdd 0 cp
Vout      out   0  {vctrl} ac 0
Cwout     out   0  {wire_cap}

* output current, 1 V per A
Bsense    sense 0  V = i(Vout)

.options rshunt=1e12

.control
set wr_singlescale
set wr_vecnames
set numdgt=15
set filetype=ascii
op
write op.raw
let inet = i(vout)
echo "net_current = $&inet"
noise v(sense) vout dec 10 1e3 1e9
setplot previous
wrdata pump_noise.txt onoise_spectrum
rusage
quit
.endc
.end
