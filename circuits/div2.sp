* ------------------------------------------------------------------------------
* div2.sp   TSPC divide-by-2 with reset
* ------------------------------------------------------------------------------

.subckt div2 clk rst q vdd vss

* input stage, a = not d while clk is low
Np1 s1 rst vdd vdd pmos_lvt l=20n nfin=2           $ reset series, blocks the arm
Np2 s2 state s1 vdd pmos_lvt l=20n nfin=2          $ three-stack rises within half of 10 GHz
Np3 sa clk s2 vdd pmos_lvt l=20n nfin=2
Nn1 sa state vss vss nmos_lvt l=20n nfin=1
Nn2 sa rst vss vss nmos_lvt l=20n nfin=1           $ holds sa low in reset
Cw1 s1 vss {wire_cap}
Cw2 s2 vss {wire_cap}
Cw3 sa vss {wire_cap}

* precharge stage, sb = sa at the rising edge
Np4 sb clk vdd vdd pmos_lvt l=20n nfin=1
Nn3 sb sa s3 vss nmos_lvt l=20n nfin=2
Nn4 s3 clk vss vss nmos_lvt l=20n nfin=2
Cw4 sb vss {wire_cap}
Cw5 s3 vss {wire_cap}

* output latch, state toggles each rising edge
Np5 state sb vdd vdd pmos_lvt l=20n nfin=2
Nn5 state clk s4 vss nmos_lvt l=20n nfin=2
Nn6 s4 sb vss vss nmos_lvt l=20n nfin=2
Nn7 state rst vss vss nmos_lvt l=20n nfin=1        $ keeps state low with clk stopped low
Cw6 state vss {wire_cap}
Cw7 s4 vss {wire_cap}

* output driver
Nn8 q state vss vss nmos_lvt l=20n nfin=2          $ drives the divm clock gate
Np8 q state vdd vdd pmos_lvt l=20n nfin=2

.ends div2
