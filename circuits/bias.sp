* ------------------------------------------------------------------------------
* bias.sp   beta-multiplier reference and mid-window buffer
* ------------------------------------------------------------------------------

.subckt bias nbias vmid vdd vss

.param r_beta  = {9.2k*res_scale}
.param r_start = {1meg*res_scale}
.param r_mid   = {100k*res_scale}
.param c_nbias = {0.5p*cap_scale}

* ------------------------------------------------------------------------------
* Beta multiplier
* ------------------------------------------------------------------------------

* reference unit, diode
* The unit is four nmos_lvt of 300 fins in series. With its gate at nbias and
* its drain at vdd/2 it carries 5 uA at tt, and the pump repeats it.
Nref1 nbias nbias ref1 vss nmos_lvt l=20n nfin=300        $ pump unit: 5 uA at nbias
Nref2 ref1  nbias ref2 vss nmos_lvt l=20n nfin=300        $ four in series for output resistance
Nref3 ref2  nbias ref3 vss nmos_lvt l=20n nfin=300
Nref4 ref3  nbias vss  vss nmos_lvt l=20n nfin=300
Cw_ref1 ref1 vss {wire_cap}
Cw_ref2 ref2 vss {wire_cap}
Cw_ref3 ref3 vss {wire_cap}

* degenerated leg, four units
Ndeg1 mirror nbias deg1 vss nmos_lvt l=20n nfin=1200      $ density ratio 4 sets the PTAT step
Ndeg2 deg1   nbias deg2 vss nmos_lvt l=20n nfin=1200
Ndeg3 deg2   nbias deg3 vss nmos_lvt l=20n nfin=1200
Ndeg4 deg3   nbias tail vss nmos_lvt l=20n nfin=1200
Rbeta tail vss {r_beta}
Cw_deg1 deg1 vss {wire_cap}
Cw_deg2 deg2 vss {wire_cap}
Cw_deg3 deg3 vss {wire_cap}
Cw_tail tail vss {wire_cap}
Cw_mirror mirror vss {wire_cap}

* pmos mirror
Npa1 mirror mirror pa1 vdd pmos_lvt l=20n nfin=280        $ the pump's pmos unit
Npa2 pa1    mirror pa2 vdd pmos_lvt l=20n nfin=280
Npa3 pa2    mirror pa3 vdd pmos_lvt l=20n nfin=280
Npa4 pa3    mirror vdd vdd pmos_lvt l=20n nfin=280
Npb1 nbias  mirror pb1 vdd pmos_lvt l=20n nfin=280
Npb2 pb1    mirror pb2 vdd pmos_lvt l=20n nfin=280
Npb3 pb2    mirror pb3 vdd pmos_lvt l=20n nfin=280
Npb4 pb3    mirror vdd vdd pmos_lvt l=20n nfin=280
Cw_pa1 pa1 vss {wire_cap}
Cw_pa2 pa2 vss {wire_cap}
Cw_pa3 pa3 vss {wire_cap}
Cw_pb1 pb1 vss {wire_cap}
Cw_pb2 pb2 vss {wire_cap}
Cw_pb3 pb3 vss {wire_cap}
Cnbias nbias vss {c_nbias}

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------

* The sense device holds kick low whenever nbias carries current, so the kick
* device is off in operation and on in the zero-current state at every corner.
Rstart vdd kick {r_start}
Nsense kick nbias vss vss nmos_lvt l=20n nfin=16          $ holds kick under 50 mV against r_start
Nkick mirror kick vss vss nmos_lvt l=20n nfin=1           $ one fin: least leakage when off
Cw_kick kick vss {wire_cap}

* ------------------------------------------------------------------------------
* Mid-window buffer
* ------------------------------------------------------------------------------

* reference chain
Rtop vdd gaten {r_mid}
Nnchain gaten gaten mref vss nmos_lvt l=20n nfin=4        $ 1.3 uA from r_mid
Npchain gatep gatep mref vdd pmos_lvt l=20n nfin=4
Rbottom gatep vss {r_mid}
Cw_gaten gaten vss {wire_cap}
Cw_gatep gatep vss {wire_cap}
Cw_mref mref vss {wire_cap}

* class-AB output
Nnvmid vdd gaten vmid vss nmos_lvt l=20n nfin=52          $ 1 kOhm at tt, small next to r_zero
Npvmid vss gatep vmid vdd pmos_lvt l=20n nfin=52

.ends bias
