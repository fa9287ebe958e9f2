div2 bench: fastest and slowest clock, reset, power with divm
* ------------------------------------------------------------------------------
* div2.sp   divide-by-2 bench
* ------------------------------------------------------------------------------

* Each divider runs with its clock applied during reset, which is released at
* 2.03 ns, 70 ps before a rising clk edge at every rate. q must stay high in
* reset, fall on the first rising clk edge after release and then toggle on
* every rising edge. Each divider drives divm and a detector, at m = 10 with
* the fastest clock and m = 5 with the slowest, so that the first fb edge
* must come N = 2m clock cycles after release. The 5 GHz chain has its own
* supply for the power of div2 and divm together at m = 10.

.param fast    = 10g
.param slow    = 1.5g
.param typical = 5g
.param edge    = 12p
.param release = 2.03n

* ------------------------------------------------------------------------------
* Supplies and controls
* ------------------------------------------------------------------------------

Vdd    vdd     0 {vdd}
Vpower vdd_p   0 {vdd}
Vrst   rstsrc  0 pwl(0 0 {release-edge} 0 {release} {vdd})
Xirst  0 vdd rstsrc rst INVx2_ASAP7_75t_L
Vhigh  highsrc 0 0
Vlow   lowsrc  0 {vdd}
Xihigh 0 vdd highsrc high INVx1_ASAP7_75t_L
Xilow  0 vdd lowsrc low INVx1_ASAP7_75t_L

* ------------------------------------------------------------------------------
* Dividers, each loaded by divm and a detector
* ------------------------------------------------------------------------------

Vclk_f  clksrc_f 0 pulse({vdd} 0 0.1n {edge} {edge} {0.5/fast-edge} {1/fast})
Xiclk_f 0 vdd clksrc_f clk_f INVx4_ASAP7_75t_L
Xdiv2_f clk_f rst q_f vdd 0 div2
Xdivm_f q_f low high low high rst fb_f vdd 0 divm
Xload_f 0 fb_f rst up_f upb_f dn_f dnb_f vdd 0 pfd

Vclk_s  clksrc_s 0 pulse({vdd} 0 0.1n {edge} {edge} {0.5/slow-edge} {1/slow})
Xiclk_s 0 vdd clksrc_s clk_s INVx4_ASAP7_75t_L
Xdiv2_s clk_s rst q_s vdd 0 div2
Xdivm_s q_s high low high low rst fb_s vdd 0 divm
Xload_s 0 fb_s rst up_s upb_s dn_s dnb_s vdd 0 pfd

Vclk_p  clksrc_p 0 pulse({vdd} 0 0.1n {edge} {edge} {0.5/typical-edge} {1/typical})
Xiclk_p 0 vdd clksrc_p clk_p INVx4_ASAP7_75t_L
Xdiv2_p clk_p rst q_p vdd_p 0 div2
Xdivm_p q_p low high low high rst fb_p vdd_p 0 divm
Xload_p 0 fb_p rst up_p upb_p dn_p dnb_p vdd 0 pfd

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

* The operating point of the kit's devices at 100 C needs the supply node set.
.nodeset v(vdd)={vdd} v(vdd_p)={vdd}
* At ss and 0 C the operating point stops on a timestep too small unless the
* floating dynamic nodes get a path, so every node has a 1 Tohm shunt.
.options method=trap rshunt=1e12
.tran 1p {release+13/slow} 0 1p

* fastest clock
.meas tran held_f    min v(q_f) from=0.5n to={release}
.meas tran clk1_f    when v(clk_f)={vdd/2} rise=1 from={release}
.meas tran fall1_f   when v(q_f)={vdd/2} fall=1 from={release}
.meas tran rise1_f   when v(q_f)={vdd/2} rise=1 from={release}
.meas tran rise2_f   when v(q_f)={vdd/2} rise=2 from={release}
.meas tran rise41_f  when v(q_f)={vdd/2} rise=41 from={release}
.meas tran fb1_f     when v(fb_f)={vdd/2} rise=1 from={release}
.meas tran fb2_f     when v(fb_f)={vdd/2} rise=2 from={release}

* slowest clock
.meas tran held_s    min v(q_s) from=0.5n to={release}
.meas tran clk1_s    when v(clk_s)={vdd/2} rise=1 from={release}
.meas tran fall1_s   when v(q_s)={vdd/2} fall=1 from={release}
.meas tran rise1_s   when v(q_s)={vdd/2} rise=1 from={release}
.meas tran rise2_s   when v(q_s)={vdd/2} rise=2 from={release}
.meas tran rise6_s   when v(q_s)={vdd/2} rise=6 from={release}
.meas tran fb1_s     when v(fb_s)={vdd/2} rise=1 from={release}

* power at 5 GHz, div2 and divm at m = 10
.meas tran current_p avg i(Vpower) from={release+2n} to={release+8n}

* figures
.meas tran fast_held_mv      param='held_f*1e3'
.meas tran fast_first_fall   param='(fall1_f-clk1_f)*fast+1'
.meas tran fast_first_rise   param='(rise1_f-clk1_f)*fast+1'
.meas tran fast_ratio        param='(rise41_f-rise1_f)*fast/40'
.meas tran fast_latency_ps   param='(fall1_f-clk1_f)*1e12'
.meas tran fast_chain_first param='(fb1_f-clk1_f)*fast+1'
.meas tran fast_chain_ratio param='(fb2_f-fb1_f)*fast'
.meas tran slow_held_mv      param='held_s*1e3'
.meas tran slow_first_fall   param='(fall1_s-clk1_s)*slow+1'
.meas tran slow_first_rise   param='(rise1_s-clk1_s)*slow+1'
.meas tran slow_ratio        param='(rise6_s-rise1_s)*slow/5'
.meas tran slow_latency_ps   param='(fall1_s-clk1_s)*1e12'
.meas tran slow_chain_first param='(fb1_s-clk1_s)*slow+1'
.meas tran power_uw          param='-current_p*vdd*1e6'

.end
