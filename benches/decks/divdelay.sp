divider delay at N = 20
* ------------------------------------------------------------------------------
* divdelay.sp   clock to fb delay of div2 and divm
* ------------------------------------------------------------------------------

* The chain is clocked at N = 20 times the reference and released at 0.3 ns,
* between two clock edges, so its first fb edge follows the N-th clock edge.
.include divdelay_settings.inc
.csparam tstop = {tstop}
.csparam tmax  = {tmax}

* ------------------------------------------------------------------------------
* Supplies and controls
* ------------------------------------------------------------------------------

Vpll         vdd        0  {vdd}
Vdrive       vdd_drive  0  {vdd}
Vrst_source  rst_drive  0  pwl(0 0 0.3n 0 0.315n {vdd})
Vhigh_source high_drive 0  0
Vlow_source  low_drive  0  {vdd}
Xrst_driver  0 vdd_drive rst_drive  rst   INVx2_ASAP7_75t_L
Xhigh_driver 0 vdd_drive high_drive high  INVx2_ASAP7_75t_L
Xlow_driver  0 vdd_drive low_drive  low   INVx2_ASAP7_75t_L

* ------------------------------------------------------------------------------
* Chain, m = 10
* ------------------------------------------------------------------------------

* The clock comes through two kit inverters, as through the buffer's
* two-stage divider branch.
Vclk_source  clk_source  0  sin({vdd/2} {vdd/2} {20*fref} 0 0 0)
Xclk_first   0 vdd_drive clk_source clk_mid INVx2_ASAP7_75t_L
Xclk_second  0 vdd_drive clk_mid    clk     INVx4_ASAP7_75t_L
Xdiv2        clk rst half vdd 0 div2
Xdivm        half low high low high rst fb vdd 0 divm
Cw_clk       clk   0  {wire_cap}
Cw_half      half  0  {wire_cap}
Cfb          fb    0  1f

.control
set wr_singlescale
set wr_vecnames
set numdgt=15
save v(rst) v(clk) v(fb)
tran 1p $&tstop 0 $&tmax
wrdata divdelay.txt v(rst) v(clk) v(fb)
quit
.endc
.end
