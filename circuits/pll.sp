* ------------------------------------------------------------------------------
* pll.sp   tile clock PLL top level
* ------------------------------------------------------------------------------

.subckt pll ref b0 b1 b2 m0 m1 m2 m3 icp0 icp1 icp2 cp_en hold preset osc_en
+ div_rst d0 d1 d2 d3 d4 clk_out fb early vdd vss

* bias and filter
Xbias  nbias vmid vdd vss                                          bias
Xlfilt vctrl hold preset vmid nbias vdd vss                        lfilt

* reference delay and restart retiming
Xrefdel   ref d0 d1 d2 d3 d4 refd vdd vss                         refdel
Xrestart  ref refd osc_en div_rst fb osc_on div_hold pfd_rst early vdd vss
+         restart

* detector and pump
Xpfd   refd fb pfd_rst up upb dn dnb vdd vss                       pfd
Xcp    up upb dn dnb icp0 icp1 icp2 cp_en nbias vctrl vdd vss      cp

* oscillator and buffer
Xvco   vctrl b0 b1 b2 osc_on tap vdd vss                           vco
Xobuf  tap clk_out clk_div vdd vss                                 obuf

* dividers
Xdiv2  clk_div div_hold half vdd vss                               div2
Xdivm  half m0 m1 m2 m3 div_hold fb vdd vss                        divm

* wire load
Cw_up     up       vss {wire_cap}
Cw_upb    upb      vss {wire_cap}
Cw_dn     dn       vss {wire_cap}
Cw_dnb    dnb      vss {wire_cap}
Cw_nbias  nbias    vss {wire_cap}
Cw_vmid   vmid     vss {wire_cap}
Cw_vctrl  vctrl    vss {wire_cap}
Cw_tap    tap      vss {wire_cap}
Cw_div    clk_div  vss {wire_cap}
Cw_half   half     vss {wire_cap}
Cw_refd   refd     vss {wire_cap}
Cw_osc    osc_on   vss {wire_cap}
Cw_hold   div_hold vss {wire_cap}
Cw_prst   pfd_rst  vss {wire_cap}

.ends pll
