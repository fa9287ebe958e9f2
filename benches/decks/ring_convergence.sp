ring convergence at one band and control voltage
* ------------------------------------------------------------------------------
* ring_convergence.sp   the osc deck with the band-capacitor nodes saved
* ------------------------------------------------------------------------------

* band bits, vtune, tstop, tmax and the simulator options
.include osc_settings.inc
.csparam tstop = {tstop}
.csparam tmax  = {tmax}

* supplies
Vpll      vdd        0  {vdd}
Vdrive    vdd_drive  0  {vdd}

* band code, enable and divider reset through kit inverters
* The divider is held until the ring starts, as in the top level. Released
* with its clock stopped high it leaves sa floating, and the operating
* point at ss and 0 C then failed gmin stepping and crawled for minutes.
Vb0_source      b0_drive       0  {vdd*(1 - b0)}
Vb1_source      b1_drive       0  {vdd*(1 - b1)}
Vb2_source      b2_drive       0  {vdd*(1 - b2)}
Ven_source      en_drive       0  pwl(0 {vdd} 50p {vdd} 70p 0)
Vdiv_rst_source div_rst_drive  0  pwl(0 0 50p 0 70p {vdd})
Xb0_driver      0 vdd_drive b0_drive      b0      INVx2_ASAP7_75t_L
Xb1_driver      0 vdd_drive b1_drive      b1      INVx2_ASAP7_75t_L
Xb2_driver      0 vdd_drive b2_drive      b2      INVx2_ASAP7_75t_L
Xen_driver      0 vdd_drive en_drive      en      INVx2_ASAP7_75t_L
Xdiv_rst_driver 0 vdd_drive div_rst_drive div_rst INVx2_ASAP7_75t_L

* control voltage through the filter's impedance
Vtune     tune   0      {vtune}
Rtune     tune   vctrl  1k
Ctune     vctrl  0      1p

* oscillator, buffer and divide-by-2
Xvco      vctrl b0 b1 b2 en tap vdd 0 vco
Xobuf     tap clk_out clk_div vdd 0 obuf
Xdiv2     clk_div div_rst half vdd 0 div2
Cw_tap    tap      0  {wire_cap}
Cw_div    clk_div  0  {wire_cap}
Chalf     half     0  1f

* tile load, two kit inputs and wire
Xtile1    0 vdd_drive clk_out tile1 INVx8_ASAP7_75t_L
Xtile2    0 vdd_drive clk_out tile2 INVx8_ASAP7_75t_L
Ctile     clk_out  0  10.4f

.control
set wr_singlescale
set wr_vecnames
set numdgt=15
save v(clk_out) v(xvco.r1c7) v(xvco.r2c7) v(xvco.r1c1) v(xvco.r2c1) v(xvco.vbp) v(xvco.vbn)
tran 1p $&tstop 0 $&tmax
wrdata osc.txt v(clk_out) v(xvco.r1c7) v(xvco.r2c7) v(xvco.r1c1) v(xvco.r2c1) v(xvco.vbp) v(xvco.vbn)
quit
.endc
.end
