supply ripple at vctrl at the lock point
* ------------------------------------------------------------------------------
* supply_ac.sp   supply to vctrl transfer, pump idle
* ------------------------------------------------------------------------------

* lock point, band bits, pump code bits and ripple frequency
.include supply_ac_settings.inc

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------

* Every supply of the deck carries the ripple, since the bias, the pump,
* the detector and the logic share one supply.
Vpll      vdd        0  dc {vdd} ac 1
Vdrive    vdd_drive  0  dc {vdd} ac 1
Xbias     nbias vmid vdd 0 bias
Cw_nbias  nbias  0  {wire_cap}
Cw_vmid   vmid   0  {wire_cap}

* ------------------------------------------------------------------------------
* Controls through kit inverters
* ------------------------------------------------------------------------------

* Each source sits at the opposite level, since the kit inverter flips it.
* The pump is enabled with both switches off, as between reference edges in
* lock, and the ring runs in the chosen band.
Vhold_source    hold_drive    0  {vdd}
Vpreset_source  preset_drive  0  {vdd}
Vup_source      up_drive      0  {vdd}
Vupb_source     upb_drive     0  0
Vdn_source      dn_drive      0  {vdd}
Vdnb_source     dnb_drive     0  0
Ven_source      en_drive      0  0
Vosc_en_source  osc_en_drive  0  0
Vicp0_source    icp0_drive    0  {vdd*(1 - icp0)}
Vicp1_source    icp1_drive    0  {vdd*(1 - icp1)}
Vicp2_source    icp2_drive    0  {vdd*(1 - icp2)}
Vb0_source      b0_drive      0  {vdd*(1 - b0)}
Vb1_source      b1_drive      0  {vdd*(1 - b1)}
Vb2_source      b2_drive      0  {vdd*(1 - b2)}
Xhold_driver    0 vdd_drive hold_drive    hold    INVx2_ASAP7_75t_L
Xpreset_driver  0 vdd_drive preset_drive  preset  INVx2_ASAP7_75t_L
Xup_driver      0 vdd_drive up_drive      up      INVx2_ASAP7_75t_L
Xupb_driver     0 vdd_drive upb_drive     upb     INVx2_ASAP7_75t_L
Xdn_driver      0 vdd_drive dn_drive      dn      INVx2_ASAP7_75t_L
Xdnb_driver     0 vdd_drive dnb_drive     dnb     INVx2_ASAP7_75t_L
Xen_driver      0 vdd_drive en_drive      en      INVx2_ASAP7_75t_L
Xosc_en_driver  0 vdd_drive osc_en_drive  osc_en  INVx2_ASAP7_75t_L
Xicp0_driver    0 vdd_drive icp0_drive    icp0    INVx2_ASAP7_75t_L
Xicp1_driver    0 vdd_drive icp1_drive    icp1    INVx2_ASAP7_75t_L
Xicp2_driver    0 vdd_drive icp2_drive    icp2    INVx2_ASAP7_75t_L
Xb0_driver      0 vdd_drive b0_drive      b0      INVx2_ASAP7_75t_L
Xb1_driver      0 vdd_drive b1_drive      b1      INVx2_ASAP7_75t_L
Xb2_driver      0 vdd_drive b2_drive      b2      INVx2_ASAP7_75t_L

* ------------------------------------------------------------------------------
* Filter between the pump and the oscillator
* ------------------------------------------------------------------------------

Xcp       up upb dn dnb icp0 icp1 icp2 en nbias vctrl vdd 0 cp
Xfilt     vctrl hold preset vmid nbias vdd 0 lfilt
Xvco      vctrl b0 b1 b2 osc_en tap vdd 0 vco
Cw_vctrl  vctrl  0  {wire_cap}
Cw_tap    tap    0  {wire_cap}

* ------------------------------------------------------------------------------
* Lock point
* ------------------------------------------------------------------------------

* The inductor holds vctrl at the lock point for the operating point. At
* 1 MHz it is 6 GOhm, a few ppm of the filter's impedance, so it stays.
Vlock     lock   0      {vlock}
Lhold     lock   vctrl  {l_hold}

.control
set wr_singlescale
set wr_vecnames
set numdgt=15
op
print v(vctrl) v(vmid)
ac lin 1 $&f_ripple $&f_ripple
let to_vctrl_real = real(v(vctrl))
let to_vctrl_imag = imag(v(vctrl))
wrdata supply_ac.txt to_vctrl_real to_vctrl_imag
quit
.endc
.end
