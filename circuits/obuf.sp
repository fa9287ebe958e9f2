* ------------------------------------------------------------------------------
* obuf.sp   full-swing clock buffer for the tile and the divider
* ------------------------------------------------------------------------------

.subckt obuf in clk_out clk_div vdd vss

* input
Nin       mid    in     vss    vss  nmos_lvt l=20n nfin=2      $ light load on the ring tap
Nip       mid    in     vdd    vdd  pmos_lvt l=20n nfin=2      $ threshold near vdd/2
Cwmid     mid    vss {wire_cap}

* tile branch
Nan       a1     mid    vss    vss  nmos_lvt l=20n nfin=4      $ fanout of 4 into the final stage
Nap       a1     mid    vdd    vdd  pmos_lvt l=20n nfin=4
Non       clk_out a1    vss    vss  nmos_lvt l=20n nfin=16     $ 20 fF load in about 8 ps
Nop       clk_out a1    vdd    vdd  pmos_lvt l=20n nfin=16
Cwa1      a1     vss {wire_cap}

* divider branch
Nbn       b1     mid    vss    vss  nmos_lvt l=20n nfin=2      $ divider clock input near 2 fF
Nbp       b1     mid    vdd    vdd  pmos_lvt l=20n nfin=2
Ndn       clk_div b1    vss    vss  nmos_lvt l=20n nfin=4
Ndp       clk_div b1    vdd    vdd  pmos_lvt l=20n nfin=4
Cwb1      b1     vss {wire_cap}

.ends obuf
