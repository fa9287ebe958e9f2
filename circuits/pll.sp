* ------------------------------------------------------------------------------
* pll.sp   tile clock PLL top level
* ------------------------------------------------------------------------------

.subckt pll ref b0 b1 b2 m0 m1 m2 m3 icp0 icp1 icp2 cp_en hold preset osc_en
+ div_rst clk_out fb vdd vss

* bias and filter
Xbias  nbias vmid vdd vss                                          bias
Xlfilt vctrl hold preset vmid nbias vdd vss                        lfilt

* detector and pump
Xpfd   ref fb div_rst up upb dn dnb vdd vss                        pfd
Xcp    up upb dn dnb icp0 icp1 icp2 cp_en nbias vctrl vdd vss      cp

* oscillator and buffer
Xvco   vctrl b0 b1 b2 osc_en tap vdd vss                           vco
Xobuf  tap clk_out clk_div vdd vss                                 obuf

* dividers
Xdiv2  clk_div div_rst half vdd vss                                div2
Xdivm  half m0 m1 m2 m3 div_rst fb vdd vss                         divm

* wire load
Cw_up    up    vss {wire_cap}
Cw_upb   upb   vss {wire_cap}
Cw_dn    dn    vss {wire_cap}
Cw_dnb   dnb   vss {wire_cap}
Cw_nbias nbias vss {wire_cap}
Cw_vmid  vmid  vss {wire_cap}
Cw_vctrl vctrl vss {wire_cap}
Cw_tap   tap   vss {wire_cap}
Cw_div   clk_div vss {wire_cap}
Cw_half  half  vss {wire_cap}

.ends pll
