ring start and divider release on wake
* ------------------------------------------------------------------------------
* standby_restart.sp   ring start and divider release on wake
* ------------------------------------------------------------------------------

* standby_restart.inc is written by the standby bench. It holds the codes,
* the control voltage, the kit drivers of osc_en, ref and the release flop's
* input, the run's times and options.
.include standby_restart.inc

* ------------------------------------------------------------------------------
* Supplies and control voltage
* ------------------------------------------------------------------------------

Vpll   vdd       0 {vdd}
Vdrive vdd_drive 0 {vdd}

* held voltage through the impedance of the oscillator bench
Vtune  tune  0     {vtune}
Rtune  tune  vctrl {1k*res_scale}
Ctune  vctrl 0     {1p*cap_scale}

* ------------------------------------------------------------------------------
* Release flop
* ------------------------------------------------------------------------------

* div_rst leaves a rising-edge flop on the reference, as in the logic. Its
* output is inverted, so its input is the inverse of the release request.
Xrelease 0 vdd_drive ref release_d div_rst DFFHQNx1_ASAP7_75t_L

* ------------------------------------------------------------------------------
* Oscillator, buffer, dividers and detector
* ------------------------------------------------------------------------------

Xvco   vctrl b0 b1 b2 osc_en tap vdd 0                      vco
Xobuf  tap clk_out clk_div vdd 0                            obuf
Xdiv2  clk_div div_rst half vdd 0                           div2
Xdivm  half m0 m1 m2 m3 div_rst fb vdd 0                    divm
Xpfd   ref fb div_rst up upb dn dnb vdd 0                   pfd

* tile load, 20 fF of kit inputs and wire
Xtile1 0 vdd_drive clk_out tile1 INVx8_ASAP7_75t_L
Xtile2 0 vdd_drive clk_out tile2 INVx8_ASAP7_75t_L
Ctile  clk_out 0 10.4f

* ------------------------------------------------------------------------------
* Wire load
* ------------------------------------------------------------------------------

* The pump is left out, so its switch gates are not on the detector outputs.
Cw_tap     tap     0 {wire_cap}
Cw_div     clk_div 0 {wire_cap}
Cw_half    half    0 {wire_cap}
Cw_fb      fb      0 {wire_cap}
Cw_up      up      0 {wire_cap}
Cw_upb     upb     0 {wire_cap}
Cw_dn      dn      0 {wire_cap}
Cw_dnb     dnb     0 {wire_cap}
Cw_div_rst div_rst 0 {wire_cap}

.control
set wr_singlescale
set wr_vecnames
set numdgt=15
save v(ref) v(fb) v(clk_out) v(div_rst) v(osc_en) v(up) v(dn)
tran 1p $&stop_time 0 $&max_step
wrdata standby_restart.txt v(ref) v(fb) v(clk_out) v(div_rst) v(osc_en) v(up) v(dn)
rusage
quit
.endc

.end
