oscillator points for the loop bench
* ------------------------------------------------------------------------------
* loop_curve.sp   oscillator frequency at one band and vctrl
* ------------------------------------------------------------------------------

* The oscillator and buffer with the divider's clock pin and the tile load,
* the divider held in reset. loop_curve.inc is written by the loop bench. It
* holds the band bits, vctrl, the run's options and its length.

.include loop_curve.inc

* supplies
Vpll   vdd       0 {vdd}
Vdrive vdd_drive 0 {vdd}

* band code and enable through kit inverters, so each source is inverted
Vb0    b0s   0 {vdd*(1 - bit_b0)}
Vb1    b1s   0 {vdd*(1 - bit_b1)}
Vb2    b2s   0 {vdd*(1 - bit_b2)}
Ven    ens   0 pwl(0 {vdd} {enable} {vdd} {enable + 20p} 0)
Vrst   rsts  0 0
Xb0    0 vdd_drive b0s b0  INVx2_ASAP7_75t_L
Xb1    0 vdd_drive b1s b1  INVx2_ASAP7_75t_L
Xb2    0 vdd_drive b2s b2  INVx2_ASAP7_75t_L
Xen    0 vdd_drive ens en  INVx2_ASAP7_75t_L
Xrst   0 vdd_drive rsts rst INVx2_ASAP7_75t_L

* control voltage through a source impedance
Vtune  tune  0 {vctrl_start}
Rtune  tune  vctrl {1k*res_scale}
Ctune  vctrl 0 {1p*cap_scale}

* oscillator, buffer and held divider
Xvco   vctrl b0 b1 b2 en tap vdd 0 vco
Xobuf  tap clk_out clk_div vdd 0 obuf
Xdiv2  clk_div rst half vdd 0 div2
Cw_tap tap     0 {wire_cap}
Cw_div clk_div 0 {wire_cap}
Chalf  half    0 1f

* tile load, 20 fF of kit inputs and wire
Xtile1 0 vdd_drive clk_out tile1 INVx8_ASAP7_75t_L
Xtile2 0 vdd_drive clk_out tile2 INVx8_ASAP7_75t_L
Ctile  clk_out 0 10.4f

.control
set wr_singlescale
set wr_vecnames
set numdgt=15
tran 1p $&stop_time 0 $&max_step
wrdata curve.txt v(clk_out)
rusage
quit
.endc

.end
