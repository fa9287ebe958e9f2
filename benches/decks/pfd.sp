pfd bench: reset pulse, gain, path mismatch and reset
* ------------------------------------------------------------------------------
* pfd.sp   phase-frequency detector bench
* ------------------------------------------------------------------------------

* One detector per phase offset, each with its own drivers. fb is delayed from
* ref by the offset, in ps, that names its nets. Reference edges come at 5, 9,
* 13 and 17 ns, and the net output charge is integrated over 13 to 17 ns, where
* every instance is in its periodic state. The reset instance is cleared at
* 6 ns with UP pending and released at 10.2 ns while ref is high.

.param period = 4n
.param edge   = 15p
.param first  = 5n
.param load   = 1f

* ------------------------------------------------------------------------------
* Supplies and shared controls
* ------------------------------------------------------------------------------

Vdd    vdd    0 {vdd}
Vpower vdd_0  0 {vdd}
Vref   refsrc 0 pulse({vdd} 0 {first} {edge} {edge} {period/2-edge} {period})
Vrst   rstsrc 0 pwl(0 0 1n 0 {1n+edge} {vdd})
Xirst  0 vdd rstsrc rst INVx1_ASAP7_75t_L

* ------------------------------------------------------------------------------
* Detectors over phase offset
* ------------------------------------------------------------------------------

* offset 0 ps
Vfb_0 fbsrc_0 0 pulse({vdd} 0 {first+0p} {edge} {edge} {period/2-edge} {period})
Xiref_0 0 vdd_0 refsrc ref_0 INVx2_ASAP7_75t_L
Xifb_0  0 vdd_0 fbsrc_0 fb_0 INVx2_ASAP7_75t_L
Xpfd_0 ref_0 fb_0 rst up_0 upb_0 dn_0 dnb_0 vdd_0 0 pfd
Cup_0 up_0 0 {load}
Cupb_0 upb_0 0 {load}
Cdn_0 dn_0 0 {load}
Cdnb_0 dnb_0 0 {load}

* offset 1 ps
Vfb_p1 fbsrc_p1 0 pulse({vdd} 0 {first+1p} {edge} {edge} {period/2-edge} {period})
Xiref_p1 0 vdd refsrc ref_p1 INVx2_ASAP7_75t_L
Xifb_p1  0 vdd fbsrc_p1 fb_p1 INVx2_ASAP7_75t_L
Xpfd_p1 ref_p1 fb_p1 rst up_p1 upb_p1 dn_p1 dnb_p1 vdd 0 pfd
Cup_p1 up_p1 0 {load}
Cupb_p1 upb_p1 0 {load}
Cdn_p1 dn_p1 0 {load}
Cdnb_p1 dnb_p1 0 {load}

* offset -1 ps
Vfb_m1 fbsrc_m1 0 pulse({vdd} 0 {first+-1p} {edge} {edge} {period/2-edge} {period})
Xiref_m1 0 vdd refsrc ref_m1 INVx2_ASAP7_75t_L
Xifb_m1  0 vdd fbsrc_m1 fb_m1 INVx2_ASAP7_75t_L
Xpfd_m1 ref_m1 fb_m1 rst up_m1 upb_m1 dn_m1 dnb_m1 vdd 0 pfd
Cup_m1 up_m1 0 {load}
Cupb_m1 upb_m1 0 {load}
Cdn_m1 dn_m1 0 {load}
Cdnb_m1 dnb_m1 0 {load}

* offset 5 ps
Vfb_p5 fbsrc_p5 0 pulse({vdd} 0 {first+5p} {edge} {edge} {period/2-edge} {period})
Xiref_p5 0 vdd refsrc ref_p5 INVx2_ASAP7_75t_L
Xifb_p5  0 vdd fbsrc_p5 fb_p5 INVx2_ASAP7_75t_L
Xpfd_p5 ref_p5 fb_p5 rst up_p5 upb_p5 dn_p5 dnb_p5 vdd 0 pfd
Cup_p5 up_p5 0 {load}
Cupb_p5 upb_p5 0 {load}
Cdn_p5 dn_p5 0 {load}
Cdnb_p5 dnb_p5 0 {load}

* offset -5 ps
Vfb_m5 fbsrc_m5 0 pulse({vdd} 0 {first+-5p} {edge} {edge} {period/2-edge} {period})
Xiref_m5 0 vdd refsrc ref_m5 INVx2_ASAP7_75t_L
Xifb_m5  0 vdd fbsrc_m5 fb_m5 INVx2_ASAP7_75t_L
Xpfd_m5 ref_m5 fb_m5 rst up_m5 upb_m5 dn_m5 dnb_m5 vdd 0 pfd
Cup_m5 up_m5 0 {load}
Cupb_m5 upb_m5 0 {load}
Cdn_m5 dn_m5 0 {load}
Cdnb_m5 dnb_m5 0 {load}

* offset 100 ps
Vfb_p100 fbsrc_p100 0 pulse({vdd} 0 {first+100p} {edge} {edge} {period/2-edge} {period})
Xiref_p100 0 vdd refsrc ref_p100 INVx2_ASAP7_75t_L
Xifb_p100  0 vdd fbsrc_p100 fb_p100 INVx2_ASAP7_75t_L
Xpfd_p100 ref_p100 fb_p100 rst up_p100 upb_p100 dn_p100 dnb_p100 vdd 0 pfd
Cup_p100 up_p100 0 {load}
Cupb_p100 upb_p100 0 {load}
Cdn_p100 dn_p100 0 {load}
Cdnb_p100 dnb_p100 0 {load}

* offset -100 ps
Vfb_m100 fbsrc_m100 0 pulse({vdd} 0 {first+-100p} {edge} {edge} {period/2-edge} {period})
Xiref_m100 0 vdd refsrc ref_m100 INVx2_ASAP7_75t_L
Xifb_m100  0 vdd fbsrc_m100 fb_m100 INVx2_ASAP7_75t_L
Xpfd_m100 ref_m100 fb_m100 rst up_m100 upb_m100 dn_m100 dnb_m100 vdd 0 pfd
Cup_m100 up_m100 0 {load}
Cupb_m100 upb_m100 0 {load}
Cdn_m100 dn_m100 0 {load}
Cdnb_m100 dnb_m100 0 {load}

* offset 1000 ps
Vfb_p1000 fbsrc_p1000 0 pulse({vdd} 0 {first+1000p} {edge} {edge} {period/2-edge} {period})
Xiref_p1000 0 vdd refsrc ref_p1000 INVx2_ASAP7_75t_L
Xifb_p1000  0 vdd fbsrc_p1000 fb_p1000 INVx2_ASAP7_75t_L
Xpfd_p1000 ref_p1000 fb_p1000 rst up_p1000 upb_p1000 dn_p1000 dnb_p1000 vdd 0 pfd
Cup_p1000 up_p1000 0 {load}
Cupb_p1000 upb_p1000 0 {load}
Cdn_p1000 dn_p1000 0 {load}
Cdnb_p1000 dnb_p1000 0 {load}

* offset -1000 ps
Vfb_m1000 fbsrc_m1000 0 pulse({vdd} 0 {first+-1000p} {edge} {edge} {period/2-edge} {period})
Xiref_m1000 0 vdd refsrc ref_m1000 INVx2_ASAP7_75t_L
Xifb_m1000  0 vdd fbsrc_m1000 fb_m1000 INVx2_ASAP7_75t_L
Xpfd_m1000 ref_m1000 fb_m1000 rst up_m1000 upb_m1000 dn_m1000 dnb_m1000 vdd 0 pfd
Cup_m1000 up_m1000 0 {load}
Cupb_m1000 upb_m1000 0 {load}
Cdn_m1000 dn_m1000 0 {load}
Cdnb_m1000 dnb_m1000 0 {load}

* offset 3500 ps
Vfb_p3500 fbsrc_p3500 0 pulse({vdd} 0 {first+3500p} {edge} {edge} {period/2-edge} {period})
Xiref_p3500 0 vdd refsrc ref_p3500 INVx2_ASAP7_75t_L
Xifb_p3500  0 vdd fbsrc_p3500 fb_p3500 INVx2_ASAP7_75t_L
Xpfd_p3500 ref_p3500 fb_p3500 rst up_p3500 upb_p3500 dn_p3500 dnb_p3500 vdd 0 pfd
Cup_p3500 up_p3500 0 {load}
Cupb_p3500 upb_p3500 0 {load}
Cdn_p3500 dn_p3500 0 {load}
Cdnb_p3500 dnb_p3500 0 {load}

* offset -3500 ps
Vfb_m3500 fbsrc_m3500 0 pulse({vdd} 0 {first+-3500p} {edge} {edge} {period/2-edge} {period})
Xiref_m3500 0 vdd refsrc ref_m3500 INVx2_ASAP7_75t_L
Xifb_m3500  0 vdd fbsrc_m3500 fb_m3500 INVx2_ASAP7_75t_L
Xpfd_m3500 ref_m3500 fb_m3500 rst up_m3500 upb_m3500 dn_m3500 dnb_m3500 vdd 0 pfd
Cup_m3500 up_m3500 0 {load}
Cupb_m3500 upb_m3500 0 {load}
Cdn_m3500 dn_m3500 0 {load}
Cdnb_m3500 dnb_m3500 0 {load}

* ------------------------------------------------------------------------------
* Reset with UP pending
* ------------------------------------------------------------------------------

Vfb_r   fbsrc_r  0 pulse({vdd} 0 {first+2n} {edge} {edge} {period/2-edge} {period})
Vrst_r  rstsrc_r 0 pwl(0 0 1n 0 {1n+edge} {vdd} 6n {vdd} {6n+edge} 0 10.2n 0 {10.2n+edge} {vdd})
Xiref_r 0 vdd refsrc ref_r INVx2_ASAP7_75t_L
Xifb_r  0 vdd fbsrc_r fb_r INVx2_ASAP7_75t_L
Xirst_r 0 vdd rstsrc_r rst_r INVx1_ASAP7_75t_L
Xpfd_r ref_r fb_r rst_r up_r upb_r dn_r dnb_r vdd 0 pfd
Cup_r  up_r  0 {load}
Cupb_r upb_r 0 {load}
Cdn_r  dn_r  0 {load}
Cdnb_r dnb_r 0 {load}

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

* The operating point of the kit's devices at 100 C needs the supply node set.
.nodeset v(vdd)={vdd} v(vdd_0)={vdd}
.options method=trap
.tran 1p 17.5n 0 1p

* reset pulse and output alignment, aligned inputs
.meas tran reset_up_s   trig v(up_0)  val={vdd/2} rise=1 from=12.5n targ v(up_0)  val={vdd/2} fall=1 from=12.5n
.meas tran reset_dn_s   trig v(dn_0)  val={vdd/2} rise=1 from=12.5n targ v(dn_0)  val={vdd/2} fall=1 from=12.5n
.meas tran skew_up_s    trig v(upb_0) val={vdd/2} fall=1 from=12.5n targ v(up_0)  val={vdd/2} rise=1 from=12.5n
.meas tran skew_dn_s    trig v(dnb_0) val={vdd/2} fall=1 from=12.5n targ v(dn_0)  val={vdd/2} rise=1 from=12.5n
.meas tran delay_ref_s  trig v(ref_0) val={vdd/2} rise=1 from=12.5n targ v(up_0)  val={vdd/2} rise=1 from=12.5n
.meas tran delay_fb_s   trig v(fb_0)  val={vdd/2} rise=1 from=12.5n targ v(dn_0)  val={vdd/2} rise=1 from=12.5n
.meas tran current_0    avg i(Vpower) from=13n to=17n

.meas tran charge_0 integ par('v(up_0)-v(dn_0)') from=13n to=17n
.meas tran charge_p1 integ par('v(up_p1)-v(dn_p1)') from=13n to=17n
.meas tran charge_m1 integ par('v(up_m1)-v(dn_m1)') from=13n to=17n
.meas tran charge_p5 integ par('v(up_p5)-v(dn_p5)') from=13n to=17n
.meas tran charge_m5 integ par('v(up_m5)-v(dn_m5)') from=13n to=17n
.meas tran charge_p100 integ par('v(up_p100)-v(dn_p100)') from=13n to=17n
.meas tran charge_m100 integ par('v(up_m100)-v(dn_m100)') from=13n to=17n
.meas tran charge_p1000 integ par('v(up_p1000)-v(dn_p1000)') from=13n to=17n
.meas tran charge_m1000 integ par('v(up_m1000)-v(dn_m1000)') from=13n to=17n
.meas tran charge_p3500 integ par('v(up_p3500)-v(dn_p3500)') from=13n to=17n
.meas tran charge_m3500 integ par('v(up_m3500)-v(dn_m3500)') from=13n to=17n

* reset instance
.meas tran rst_up_max   max v(up_r) from=6.1n to=10.2n
.meas tran rst_dn_max   max v(dn_r) from=6.1n to=10.2n
.meas tran rst_dn_s     trig v(dn_r) val={vdd/2} rise=1 from=10.2n targ v(dn_r) val={vdd/2} fall=1 from=10.2n
.meas tran rst_up_s     trig v(up_r) val={vdd/2} rise=1 from=10.2n targ v(up_r) val={vdd/2} fall=1 from=10.2n

* figures
.meas tran reset_pulse_ps  param='reset_up_s*1e12'
.meas tran reset_dn_ps     param='reset_dn_s*1e12'
.meas tran skew_up_ps      param='skew_up_s*1e12'
.meas tran skew_dn_ps      param='skew_dn_s*1e12'
.meas tran path_mismatch_ps param='(delay_ref_s-delay_fb_s)*1e12'
.meas tran power_uw        param='-current_0*vdd*1e6'
.meas tran rst_up_max_mv   param='rst_up_max*1e3'
.meas tran rst_dn_max_mv   param='rst_dn_max*1e3'
.meas tran rst_first_dn_ps param='rst_dn_s*1e12'
.meas tran rst_first_up_ps param='rst_up_s*1e12'
.meas tran net_0_ps param='charge_0/vdd*1e12'
.meas tran net_p1_ps param='charge_p1/vdd*1e12'
.meas tran net_m1_ps param='charge_m1/vdd*1e12'
.meas tran net_p5_ps param='charge_p5/vdd*1e12'
.meas tran net_m5_ps param='charge_m5/vdd*1e12'
.meas tran net_p100_ps param='charge_p100/vdd*1e12'
.meas tran net_m100_ps param='charge_m100/vdd*1e12'
.meas tran net_p1000_ps param='charge_p1000/vdd*1e12'
.meas tran net_m1000_ps param='charge_m1000/vdd*1e12'
.meas tran net_p3500_ps param='charge_p3500/vdd*1e12'
.meas tran net_m3500_ps param='charge_m3500/vdd*1e12'
.meas tran gain param='(charge_p1000-charge_m1000)/vdd/2e-9'
.meas tran gain_wide param='(charge_p3500-charge_m3500)/vdd/7e-9'
.meas tran step_1ps_ps param='(charge_p1-charge_0)/vdd*1e12'
.meas tran step_m1ps_ps param='(charge_0-charge_m1)/vdd*1e12'

.end
