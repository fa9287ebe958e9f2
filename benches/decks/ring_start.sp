ring start and first fb edge
* ------------------------------------------------------------------------------
* ring_start.sp   first fb edge after the ring and dividers start
* ------------------------------------------------------------------------------

* The ring and the dividers leave reset on one edge of the kit drivers, with
* vctrl on the osc bench's 1 kOhm and 1 pF source. The first fb edge less the
* N periods between it and the second is the restart delay of the ring and the
* dividers. ring_start.inc holds the band and ratio bits, vtune, the release
* time, tstop, tmax and the simulator options.
.include ring_start.inc
.csparam tstop = {tstop}
.csparam tmax  = {tmax}

* supplies
Vpll      vdd        0  {vdd}
Vdrive    vdd_drive  0  {vdd}

* band and ratio codes through kit inverters
Vb0_source      b0_drive       0  {vdd*(1 - b0)}
Vb1_source      b1_drive       0  {vdd*(1 - b1)}
Vb2_source      b2_drive       0  {vdd*(1 - b2)}
Vm0_source      m0_drive       0  {vdd*(1 - m0)}
Vm1_source      m1_drive       0  {vdd*(1 - m1)}
Vm2_source      m2_drive       0  {vdd*(1 - m2)}
Vm3_source      m3_drive       0  {vdd*(1 - m3)}
Xb0_driver      0 vdd_drive b0_drive      b0      INVx2_ASAP7_75t_L
Xb1_driver      0 vdd_drive b1_drive      b1      INVx2_ASAP7_75t_L
Xb2_driver      0 vdd_drive b2_drive      b2      INVx2_ASAP7_75t_L
Xm0_driver      0 vdd_drive m0_drive      m0      INVx2_ASAP7_75t_L
Xm1_driver      0 vdd_drive m1_drive      m1      INVx2_ASAP7_75t_L
Xm2_driver      0 vdd_drive m2_drive      m2      INVx2_ASAP7_75t_L
Xm3_driver      0 vdd_drive m3_drive      m3      INVx2_ASAP7_75t_L

* enable rising and divider reset falling on one edge
Ven_source      en_drive       0  pwl(0 {vdd} {release} {vdd} {release+20p} 0)
Vdiv_rst_source div_rst_drive  0  pwl(0 0 {release} 0 {release+20p} {vdd})
Xen_driver      0 vdd_drive en_drive      en      INVx2_ASAP7_75t_L
Xdiv_rst_driver 0 vdd_drive div_rst_drive div_rst INVx2_ASAP7_75t_L

* control voltage, as the osc bench's curve points
Vtune     tune   0      {vtune}
Rtune     tune   vctrl  1k
Ctune     vctrl  0      1p

* oscillator, buffer and dividers
Xvco      vctrl b0 b1 b2 en tap vdd 0 vco
Xobuf     tap clk_out clk_div vdd 0 obuf
Xdiv2     clk_div div_rst half vdd 0 div2
Xdivm     half m0 m1 m2 m3 div_rst fb vdd 0 divm
Cw_tap    tap      0  {wire_cap}
Cw_div    clk_div  0  {wire_cap}
Cw_half   half     0  {wire_cap}
Cw_rst    div_rst  0  {wire_cap}
Cfb       fb       0  1f                                $ detector input and wire

* tile load, two kit inputs and wire
Xtile1    0 vdd_drive clk_out tile1 INVx8_ASAP7_75t_L
Xtile2    0 vdd_drive clk_out tile2 INVx8_ASAP7_75t_L
Ctile     clk_out  0  10.4f

.control
set wr_singlescale
set wr_vecnames
set numdgt=15
save v(en) v(div_rst) v(clk_div) v(fb)
tran 1p $&tstop 0 $&tmax
wrdata ring_start.txt v(en) v(div_rst) v(clk_div) v(fb)
quit
.endc
.end
