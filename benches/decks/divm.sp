divm bench: every ratio, first edge after release, fastest clock
* ------------------------------------------------------------------------------
* divm.sp   programmable divider bench
* ------------------------------------------------------------------------------

* One counter per ratio m = 5 to 10 at the fastest clock and two more at 1.5
* times that rate. The clock runs through reset, which is released at 2.03 ns,
* 70 ps before a rising clk edge at both rates. The slowest clock is run in the
* div2 bench. first_edge is the index of the rising clk edge, counted from
* release, on which fb rises. It reads m plus the latency as a fraction of a
* clk period. low is the highest level of fb in a stretch where it must stay
* low. fb drives the detector's fb input.

.param fast    = 5g
.param margin  = 7.5g
.param edge    = 15p
.param release = 2.03n

* ------------------------------------------------------------------------------
* Supplies and controls
* ------------------------------------------------------------------------------

Vdd    vdd     0 {vdd}
Vrst   rstsrc  0 pwl(0 0 {release-edge} 0 {release} {vdd})
Vhigh  highsrc 0 0
Vlow   lowsrc  0 {vdd}
Xihigh 0 vdd highsrc high INVx1_ASAP7_75t_L
Xilow  0 vdd lowsrc low INVx1_ASAP7_75t_L

Vclk_f  clksrc_f 0 pulse({vdd} 0 0.1n {edge} {edge} {0.5/fast-edge} {1/fast})
Vclk_x  clksrc_x 0 pulse({vdd} 0 0.1n {edge} {edge} {0.5/margin-edge} {1/margin})

* ------------------------------------------------------------------------------
* Counters
* ------------------------------------------------------------------------------

* m = 5, fast clock
Xiclk_5f 0 vdd clksrc_f clk_5f INVx1_ASAP7_75t_L
Xirst_5f 0 vdd rstsrc rst_5f INVx1_ASAP7_75t_L
Xdivm_5f clk_5f high low high low rst_5f fb_5f vdd 0 divm
Xload_5f 0 fb_5f rst_5f up_5f upb_5f dn_5f dnb_5f vdd 0 pfd

* m = 6, fast clock
Xiclk_6f 0 vdd clksrc_f clk_6f INVx1_ASAP7_75t_L
Xirst_6f 0 vdd rstsrc rst_6f INVx1_ASAP7_75t_L
Xdivm_6f clk_6f low high high low rst_6f fb_6f vdd 0 divm
Xload_6f 0 fb_6f rst_6f up_6f upb_6f dn_6f dnb_6f vdd 0 pfd

* m = 7, fast clock
Xiclk_7f 0 vdd clksrc_f clk_7f INVx1_ASAP7_75t_L
Xirst_7f 0 vdd rstsrc rst_7f INVx1_ASAP7_75t_L
Xdivm_7f clk_7f high high high low rst_7f fb_7f vdd 0 divm
Xload_7f 0 fb_7f rst_7f up_7f upb_7f dn_7f dnb_7f vdd 0 pfd

* m = 8, fast clock
Xiclk_8f 0 vdd clksrc_f clk_8f INVx1_ASAP7_75t_L
Xirst_8f 0 vdd rstsrc rst_8f INVx1_ASAP7_75t_L
Xdivm_8f clk_8f low low low high rst_8f fb_8f vdd 0 divm
Xload_8f 0 fb_8f rst_8f up_8f upb_8f dn_8f dnb_8f vdd 0 pfd

* m = 9, fast clock
Xiclk_9f 0 vdd clksrc_f clk_9f INVx1_ASAP7_75t_L
Xirst_9f 0 vdd rstsrc rst_9f INVx1_ASAP7_75t_L
Xdivm_9f clk_9f high low low high rst_9f fb_9f vdd 0 divm
Xload_9f 0 fb_9f rst_9f up_9f upb_9f dn_9f dnb_9f vdd 0 pfd

* m = 10, fast clock
Xiclk_10f 0 vdd clksrc_f clk_10f INVx1_ASAP7_75t_L
Xirst_10f 0 vdd rstsrc rst_10f INVx1_ASAP7_75t_L
Xdivm_10f clk_10f low high low high rst_10f fb_10f vdd 0 divm
Xload_10f 0 fb_10f rst_10f up_10f upb_10f dn_10f dnb_10f vdd 0 pfd

* m = 5, margin clock
Xiclk_5x 0 vdd clksrc_x clk_5x INVx1_ASAP7_75t_L
Xirst_5x 0 vdd rstsrc rst_5x INVx1_ASAP7_75t_L
Xdivm_5x clk_5x high low high low rst_5x fb_5x vdd 0 divm
Xload_5x 0 fb_5x rst_5x up_5x upb_5x dn_5x dnb_5x vdd 0 pfd

* m = 10, margin clock
Xiclk_10x 0 vdd clksrc_x clk_10x INVx1_ASAP7_75t_L
Xirst_10x 0 vdd rstsrc rst_10x INVx1_ASAP7_75t_L
Xdivm_10x clk_10x low high low high rst_10x fb_10x vdd 0 divm
Xload_10x 0 fb_10x rst_10x up_10x upb_10x dn_10x dnb_10x vdd 0 pfd

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

* The operating point of many dynamic nodes fails to converge at ss and 0 C,
* so the run starts from zero and reset sets every state.
* At ff, 0 C and 0.735 V the run stopped on a timestep too small at the
* internal drain of a kit driver, so every node has a 1 Tohm shunt.
.options method=trap rshunt=1e12
.tran 1p {release+31/fast} 0 2p uic

* m = 5, fast clock
.meas tran held_5f  max v(fb_5f) from=0.5n to={release}
.meas tran clk1_5f  when v(clk_5f)={vdd/2} rise=1 from={release}
.meas tran rise1_5f when v(fb_5f)={vdd/2} rise=1 from={release}
.meas tran fall1_5f when v(fb_5f)={vdd/2} fall=1 from={release}
.meas tran rise3_5f when v(fb_5f)={vdd/2} rise=3 from={release}
.meas tran low_5f   max v(fb_5f) from=3.400n to=3.840n
.meas tran first_edge_5f param='(rise1_5f-clk1_5f)*fast+1'
.meas tran ratio_5f      param='(rise3_5f-rise1_5f)*fast/2'
.meas tran high_5f       param='(fall1_5f-rise1_5f)*fast'
.meas tran held_5f_mv    param='held_5f*1e3'
.meas tran low_5f_mv     param='low_5f*1e3'

* m = 6, fast clock
.meas tran held_6f  max v(fb_6f) from=0.5n to={release}
.meas tran clk1_6f  when v(clk_6f)={vdd/2} rise=1 from={release}
.meas tran rise1_6f when v(fb_6f)={vdd/2} rise=1 from={release}
.meas tran fall1_6f when v(fb_6f)={vdd/2} fall=1 from={release}
.meas tran rise3_6f when v(fb_6f)={vdd/2} rise=3 from={release}
.meas tran low_6f   max v(fb_6f) from=3.600n to=4.240n
.meas tran first_edge_6f param='(rise1_6f-clk1_6f)*fast+1'
.meas tran ratio_6f      param='(rise3_6f-rise1_6f)*fast/2'
.meas tran high_6f       param='(fall1_6f-rise1_6f)*fast'
.meas tran held_6f_mv    param='held_6f*1e3'
.meas tran low_6f_mv     param='low_6f*1e3'

* m = 7, fast clock
.meas tran held_7f  max v(fb_7f) from=0.5n to={release}
.meas tran clk1_7f  when v(clk_7f)={vdd/2} rise=1 from={release}
.meas tran rise1_7f when v(fb_7f)={vdd/2} rise=1 from={release}
.meas tran fall1_7f when v(fb_7f)={vdd/2} fall=1 from={release}
.meas tran rise3_7f when v(fb_7f)={vdd/2} rise=3 from={release}
.meas tran low_7f   max v(fb_7f) from=3.800n to=4.640n
.meas tran first_edge_7f param='(rise1_7f-clk1_7f)*fast+1'
.meas tran ratio_7f      param='(rise3_7f-rise1_7f)*fast/2'
.meas tran high_7f       param='(fall1_7f-rise1_7f)*fast'
.meas tran held_7f_mv    param='held_7f*1e3'
.meas tran low_7f_mv     param='low_7f*1e3'

* m = 8, fast clock
.meas tran held_8f  max v(fb_8f) from=0.5n to={release}
.meas tran clk1_8f  when v(clk_8f)={vdd/2} rise=1 from={release}
.meas tran rise1_8f when v(fb_8f)={vdd/2} rise=1 from={release}
.meas tran fall1_8f when v(fb_8f)={vdd/2} fall=1 from={release}
.meas tran rise3_8f when v(fb_8f)={vdd/2} rise=3 from={release}
.meas tran low_8f   max v(fb_8f) from=4.000n to=5.040n
.meas tran first_edge_8f param='(rise1_8f-clk1_8f)*fast+1'
.meas tran ratio_8f      param='(rise3_8f-rise1_8f)*fast/2'
.meas tran high_8f       param='(fall1_8f-rise1_8f)*fast'
.meas tran held_8f_mv    param='held_8f*1e3'
.meas tran low_8f_mv     param='low_8f*1e3'

* m = 9, fast clock
.meas tran held_9f  max v(fb_9f) from=0.5n to={release}
.meas tran clk1_9f  when v(clk_9f)={vdd/2} rise=1 from={release}
.meas tran rise1_9f when v(fb_9f)={vdd/2} rise=1 from={release}
.meas tran fall1_9f when v(fb_9f)={vdd/2} fall=1 from={release}
.meas tran rise3_9f when v(fb_9f)={vdd/2} rise=3 from={release}
.meas tran low_9f   max v(fb_9f) from=4.200n to=5.440n
.meas tran first_edge_9f param='(rise1_9f-clk1_9f)*fast+1'
.meas tran ratio_9f      param='(rise3_9f-rise1_9f)*fast/2'
.meas tran high_9f       param='(fall1_9f-rise1_9f)*fast'
.meas tran held_9f_mv    param='held_9f*1e3'
.meas tran low_9f_mv     param='low_9f*1e3'

* m = 10, fast clock
.meas tran held_10f  max v(fb_10f) from=0.5n to={release}
.meas tran clk1_10f  when v(clk_10f)={vdd/2} rise=1 from={release}
.meas tran rise1_10f when v(fb_10f)={vdd/2} rise=1 from={release}
.meas tran fall1_10f when v(fb_10f)={vdd/2} fall=1 from={release}
.meas tran rise3_10f when v(fb_10f)={vdd/2} rise=3 from={release}
.meas tran low_10f   max v(fb_10f) from=4.400n to=5.840n
.meas tran first_edge_10f param='(rise1_10f-clk1_10f)*fast+1'
.meas tran ratio_10f      param='(rise3_10f-rise1_10f)*fast/2'
.meas tran high_10f       param='(fall1_10f-rise1_10f)*fast'
.meas tran held_10f_mv    param='held_10f*1e3'
.meas tran low_10f_mv     param='low_10f*1e3'

* m = 5, margin clock
.meas tran held_5x  max v(fb_5x) from=0.5n to={release}
.meas tran clk1_5x  when v(clk_5x)={vdd/2} rise=1 from={release}
.meas tran rise1_5x when v(fb_5x)={vdd/2} rise=1 from={release}
.meas tran fall1_5x when v(fb_5x)={vdd/2} fall=1 from={release}
.meas tran rise3_5x when v(fb_5x)={vdd/2} rise=3 from={release}
.meas tran low_5x   max v(fb_5x) from=2.967n to=3.260n
.meas tran first_edge_5x param='(rise1_5x-clk1_5x)*margin+1'
.meas tran ratio_5x      param='(rise3_5x-rise1_5x)*margin/2'
.meas tran high_5x       param='(fall1_5x-rise1_5x)*margin'
.meas tran held_5x_mv    param='held_5x*1e3'
.meas tran low_5x_mv     param='low_5x*1e3'

* m = 10, margin clock
.meas tran held_10x  max v(fb_10x) from=0.5n to={release}
.meas tran clk1_10x  when v(clk_10x)={vdd/2} rise=1 from={release}
.meas tran rise1_10x when v(fb_10x)={vdd/2} rise=1 from={release}
.meas tran fall1_10x when v(fb_10x)={vdd/2} fall=1 from={release}
.meas tran rise3_10x when v(fb_10x)={vdd/2} rise=3 from={release}
.meas tran low_10x   max v(fb_10x) from=3.633n to=4.593n
.meas tran first_edge_10x param='(rise1_10x-clk1_10x)*margin+1'
.meas tran ratio_10x      param='(rise3_10x-rise1_10x)*margin/2'
.meas tran high_10x       param='(fall1_10x-rise1_10x)*margin'
.meas tran held_10x_mv    param='held_10x*1e3'
.meas tran low_10x_mv     param='low_10x*1e3'

.end
