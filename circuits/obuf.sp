* ------------------------------------------------------------------------------
* obuf.sp   full-swing clock buffer for the tile and the divider
* ------------------------------------------------------------------------------

.subckt obuf in clk_out clk_div vdd vss

* input
Nin       mid     in     vss    vss  nmos_lvt l=20n nfin=2     $ light load on the ring tap
Nip       mid     in     vdd    vdd  pmos_lvt l=20n nfin=3     $ pmos 1.25 times nmos for equal edges
Cwmid     mid     vss    {wire_cap}

* tile branch
Nan       tile    mid    vss    vss  nmos_lvt l=20n nfin=4     $ fanout of 4
Nap       tile    mid    vdd    vdd  pmos_lvt l=20n nfin=5
Non       clk_out tile   vss    vss  nmos_lvt l=20n nfin=16    $ 20 fF in 16 ps at ss
Nop       clk_out tile   vdd    vdd  pmos_lvt l=20n nfin=20
Cwtile    tile    vss    {wire_cap}

* divider branch
Nbn       divider mid    vss    vss  nmos_lvt l=20n nfin=2     $ fanout of 2
Nbp       divider mid    vdd    vdd  pmos_lvt l=20n nfin=3
Ndn       clk_div divider vss   vss  nmos_lvt l=20n nfin=4     $ 2 fF in 8 ps at ss
Ndp       clk_div divider vdd   vdd  pmos_lvt l=20n nfin=5
Cwdivider divider vss    {wire_cap}

.ends obuf
