divider hold through standby
* ------------------------------------------------------------------------------
* divider_hold.sp   div2 and divm held in reset for 10 us
* ------------------------------------------------------------------------------

* Four chains count a 5.05 GHz clock from 0.32 ns, enter reset at 2.35 ns and
* stay there for 10 us. The clock stops high in the first two chains, the
* level that the ring's reset leaves on the divider clock, and low in the
* other two. m = 10 and m = 5 leave different next-state nodes of divm without
* a path through the code. divider_hold.inc, written by the divider bench,
* reads every internal node at the end.
.param fclk      = 5.05g
.param edge      = 12p
.param entry     = 2.35n
.param hold_end  = {entry + 10u}

* supplies and controls
Vdrv vdd_drive 0 {vdd}
Vpll vdd       0 {vdd}
Vrst rst_src   0 pwl(0 0 0.3n 0 0.32n {vdd} {entry} {vdd} {entry+20p} 0)
Vhi  hi_src    0 0
Vlo  lo_src    0 {vdd}
Xrst 0 vdd_drive rst_src rst INVx2_ASAP7_75t_L
Xhi  0 vdd_drive hi_src  hi  INVx1_ASAP7_75t_L
Xlo  0 vdd_drive lo_src  lo  INVx1_ASAP7_75t_L

* Each clock makes twelve pulses, the last ending just after rst rises, and
* then stays at its first level.
Vclk_high clk_src_high 0 pulse({vdd} 0 0.1n {edge} {edge} {0.5/fclk-edge} {1/fclk} 12)
Vclk_low  clk_src_low  0 pulse(0 {vdd} 0.1n {edge} {edge} {0.5/fclk-edge} {1/fclk} 12)
Xck1_high 0 vdd_drive clk_src_high clkb_high INVx2_ASAP7_75t_L
Xck2_high 0 vdd_drive clkb_high    clk_high  INVx4_ASAP7_75t_L
Xck1_low  0 vdd_drive clk_src_low  clkb_low  INVx2_ASAP7_75t_L
Xck2_low  0 vdd_drive clkb_low     clk_low   INVx4_ASAP7_75t_L

* clock stopped high, m = 10 and m = 5
Xdiv2_high10 clk_high rst half_high10 vdd 0 div2
Xdivm_high10 half_high10 lo hi lo hi rst fb_high10 vdd 0 divm
Xdiv2_high5  clk_high rst half_high5 vdd 0 div2
Xdivm_high5  half_high5 hi lo hi lo rst fb_high5 vdd 0 divm

* clock stopped low, m = 10 and m = 5
Xdiv2_low10  clk_low rst half_low10 vdd 0 div2
Xdivm_low10  half_low10 lo hi lo hi rst fb_low10 vdd 0 divm
Xdiv2_low5   clk_low rst half_low5 vdd 0 div2
Xdivm_low5   half_low5 hi lo hi lo rst fb_low5 vdd 0 divm

* wire and detector loads
Chalf_high10 half_high10 0 {wire_cap}
Chalf_high5  half_high5  0 {wire_cap}
Chalf_low10  half_low10  0 {wire_cap}
Chalf_low5   half_low5   0 {wire_cap}
Cfb_high10   fb_high10   0 1f
Cfb_high5    fb_high5    0 1f
Cfb_low10    fb_low10    0 1f
Cfb_low5     fb_low5     0 1f

* Nothing switches after the clock stops, so the step may grow to 2 ns. The
* tighter charge tolerances of the loop decks keep the steps short enough
* through the counting, where the default ones stopped on a timestep too small.
.options method=trap rshunt=1e12 abstol=1e-13 chgtol=1e-16
.tran 1p {hold_end} 0 2n
.include divider_hold.inc
.end
