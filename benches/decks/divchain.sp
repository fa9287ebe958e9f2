divider chain count
* ------------------------------------------------------------------------------
* divchain.sp   div2 and divm counting a free-running clock
* ------------------------------------------------------------------------------

.param fclk = 5.05g

* supplies and controls
Vdrv vdd_drive 0 {vdd}
Vpll vdd       0 {vdd}
Vrst rst_src   0 pwl(0 0 1.0n 0 1.02n {vdd})
Vhi  hi_src    0 0
Vlo  lo_src    0 {vdd}
Xrst 0 vdd_drive rst_src rst INVx1_ASAP7_75t_L
Xhi  0 vdd_drive hi_src  hi  INVx1_ASAP7_75t_L
Xlo  0 vdd_drive lo_src  lo  INVx1_ASAP7_75t_L

* clock through kit inverters
Vclk   clk_src 0 sin({vdd/2} {vdd/2} {fclk} 0 0 0)
Xclk1  0 vdd_drive clk_src clkb INVx2_ASAP7_75t_L
Xclk2  0 vdd_drive clkb    clk  INVx4_ASAP7_75t_L

* dividers, m = 10
Xdiv2 clk rst half vdd 0 div2
Xdivm half lo hi lo hi rst fb vdd 0 divm
Chalf half 0 {wire_cap}
Cfb   fb   0 1f

* Each lost count adds 2/20 to the mean ratio over 20 fb periods, and 110 ns
* holds 22 rises even when every period loses one.
.options method=trap rshunt=1e12
.tran 1p 110n 0 4p
.meas tran fb_first  when v(fb)={vdd/2} rise=2
.meas tran fb_last   when v(fb)={vdd/2} rise=22
.meas tran ratio_mean param='(fb_last-fb_first)*fclk/20'
.end
