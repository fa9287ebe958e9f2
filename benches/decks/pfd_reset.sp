detector reset pulse into its pump
* ------------------------------------------------------------------------------
* pfd_reset.sp   reset pulse at aligned inputs, pump as load
* ------------------------------------------------------------------------------

* pump output level, pump code bits, clock period, stop time and step
.include pfd_reset_settings.inc
.csparam tstop = {tstop}
.csparam tmax  = {tmax}

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------

Vpll      vdd        0  {vdd}
Vdrive    vdd_drive  0  {vdd}
Xbias     nbias vmid vdd 0 bias
Cw_nbias  nbias  0  {wire_cap}
Cw_vmid   vmid   0  {wire_cap}

* ------------------------------------------------------------------------------
* Clocks and controls through kit inverters
* ------------------------------------------------------------------------------

* ref and fb come from one source through their own drivers, so they are
* aligned. The reset pulse does not depend on the period, so the clock runs
* faster than the reference to keep the run short. rst is released at
* 0.2 ns, before the first edge at 0.5 ns.
Vclock_source   clock_drive   0  pulse({vdd} 0 0.5n 15p 15p {period/2-15p} {period})
Vrst_source     rst_drive     0  pwl(0 0 0.2n 0 0.215n {vdd})
Ven_source      en_drive      0  0
Vicp0_source    icp0_drive    0  {vdd*(1 - icp0)}
Vicp1_source    icp1_drive    0  {vdd*(1 - icp1)}
Vicp2_source    icp2_drive    0  {vdd*(1 - icp2)}
Xref_driver     0 vdd_drive clock_drive  ref   INVx2_ASAP7_75t_L
Xfb_driver      0 vdd_drive clock_drive  fb    INVx2_ASAP7_75t_L
Xrst_driver     0 vdd_drive rst_drive    rst   INVx2_ASAP7_75t_L
Xen_driver      0 vdd_drive en_drive     en    INVx2_ASAP7_75t_L
Xicp0_driver    0 vdd_drive icp0_drive   icp0  INVx2_ASAP7_75t_L
Xicp1_driver    0 vdd_drive icp1_drive   icp1  INVx2_ASAP7_75t_L
Xicp2_driver    0 vdd_drive icp2_drive   icp2  INVx2_ASAP7_75t_L

* ------------------------------------------------------------------------------
* Detector and pump
* ------------------------------------------------------------------------------

* The filter's integrating capacitor holds the pump output steady over a
* pulse, so a source at mid-window stands in for it.
Xpfd      ref fb rst up upb dn dnb vdd 0 pfd
Xcp       up upb dn dnb icp0 icp1 icp2 en nbias out vdd 0 cp
Vout      out    0  {vout}
Cw_up     up     0  {wire_cap}
Cw_upb    upb    0  {wire_cap}
Cw_dn     dn     0  {wire_cap}
Cw_dnb    dnb    0  {wire_cap}

.control
set wr_singlescale
set wr_vecnames
set numdgt=15
save v(ref) v(fb) v(up) v(dn) v(vmid)
tran 1p $&tstop 0 $&tmax
wrdata pfd_reset.txt v(ref) v(fb) v(up) v(dn) v(vmid)
quit
.endc
.end
