* ------------------------------------------------------------------------------
* bias.sp   beta-multiplier reference and mid-window buffer
* ------------------------------------------------------------------------------

.subckt bias nbias vmid vdd vss

.param r_beta  = {9.0k*res_scale}
.param r_start = {1meg*res_scale}
.param r_mid   = {100k*res_scale}
.param c_nbias = {0.5p*cap_scale}

* reference unit, diode
Nref1 nbias nbias ref1 vss nmos_lvt l=20n nfin=200    $ pump unit: 5 uA at nbias
Nref2 ref1  nbias ref2 vss nmos_lvt l=20n nfin=200    $ four in series for output resistance
Nref3 ref2  nbias ref3 vss nmos_lvt l=20n nfin=200
Nref4 ref3  nbias vss  vss nmos_lvt l=20n nfin=200
Cw1 ref1 vss {wire_cap}
Cw2 ref2 vss {wire_cap}
Cw3 ref3 vss {wire_cap}

* degenerated leg, four units
Ndeg1 mirror nbias deg1 vss nmos_lvt l=20n nfin=800   $ density ratio 4 sets the PTAT step
Ndeg2 deg1   nbias deg2 vss nmos_lvt l=20n nfin=800
Ndeg3 deg2   nbias deg3 vss nmos_lvt l=20n nfin=800
Ndeg4 deg3   nbias tail vss nmos_lvt l=20n nfin=800
Rbeta tail vss {r_beta}
Cw4 deg1   vss {wire_cap}
Cw5 deg2   vss {wire_cap}
Cw6 deg3   vss {wire_cap}
Cw7 tail   vss {wire_cap}
Cw8 mirror vss {wire_cap}

* pmos mirror
Npa1 mirror mirror pa1 vdd pmos_lvt l=20n nfin=160     $ 5 uA in weak inversion
Npa2 pa1    mirror pa2 vdd pmos_lvt l=20n nfin=160
Npa3 pa2    mirror pa3 vdd pmos_lvt l=20n nfin=160
Npa4 pa3    mirror vdd vdd pmos_lvt l=20n nfin=160
Npb1 nbias  mirror pb1 vdd pmos_lvt l=20n nfin=160
Npb2 pb1    mirror pb2 vdd pmos_lvt l=20n nfin=160
Npb3 pb2    mirror pb3 vdd pmos_lvt l=20n nfin=160
Npb4 pb3    mirror vdd vdd pmos_lvt l=20n nfin=160
Cw9  pa1 vss {wire_cap}
Cw10 pa2 vss {wire_cap}
Cw11 pa3 vss {wire_cap}
Cw12 pb1 vss {wire_cap}
Cw13 pb2 vss {wire_cap}
Cw14 pb3 vss {wire_cap}
Cnbias nbias vss {c_nbias}

* start-up
* The sense device holds kick low whenever nbias carries current, so the kick
* device is off in operation and on in the zero-current state at every corner.
Rstart vdd kick {r_start}
Nsense kick nbias vss vss nmos_lvt l=20n nfin=16      $ pulls kick near vss in operation
Nkick mirror kick vss vss nmos_lvt l=20n nfin=1       $ one fin: least leakage when off
Cw15 kick vss {wire_cap}

* mid-window reference chain
Rtop vdd gaten {r_mid}
Nnchain gaten gaten mref vss nmos_lvt l=20n nfin=4
Npchain gatep gatep mref vdd pmos_lvt l=20n nfin=4
Rbottom gatep vss {r_mid}
Cw16 gaten vss {wire_cap}
Cw17 gatep vss {wire_cap}
Cw18 mref  vss {wire_cap}

* class-AB output
Nnvmid vdd gaten vmid vss nmos_lvt l=20n nfin=64        $ 16 times the chain, 1 kOhm next to r_zero
Npvmid vss gatep vmid vdd pmos_lvt l=20n nfin=64

.ends bias
