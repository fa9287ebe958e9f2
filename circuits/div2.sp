* ------------------------------------------------------------------------------
* div2.sp   TSPC divide-by-2 with reset
* ------------------------------------------------------------------------------

.subckt div2 clk rst q vdd vss

* input stage, sa = not state while clk is low
Np1 s1 rst vdd vdd pmos_lvt l=20n nfin=1           $ reset series, blocks the input in reset
Np2 s2 state s1 vdd pmos_lvt l=20n nfin=1          $ three-stack rises in a quarter of the half period at 10 GHz
Np3 sa clk s2 vdd pmos_lvt l=20n nfin=1
Nn1 sa state vss vss nmos_lvt l=20n nfin=1
Nn2 sa rst vss vss nmos_lvt l=20n nfin=1           $ holds sa low in reset
Cw1 s1 vss {wire_cap}
Cw2 s2 vss {wire_cap}
Cw3 sa vss {wire_cap}

* precharge stage, sb = sa at the rising edge
Np4 sb clk vdd vdd pmos_lvt l=20n nfin=1           $ precharge has the whole low phase
Nn3 sb sa s3 vss nmos_lvt l=20n nfin=1             $ evaluate in a quarter of the half period
Nn4 s3 clk vss vss nmos_lvt l=20n nfin=1
Cw4 sb vss {wire_cap}
Cw5 s3 vss {wire_cap}

* output latch, state toggles on each rising edge
Np5 state sb vdd vdd pmos_lvt l=20n nfin=1
Nn5 state clk s4 vss nmos_lvt l=20n nfin=1
Nn6 s4 sb vss vss nmos_lvt l=20n nfin=1
Nn7 state rst vss vss nmos_lvt l=20n nfin=1        $ keeps state low with clk stopped low
Cw6 state vss {wire_cap}
Cw7 s4 vss {wire_cap}

* The ring's reset leaves clk high in standby, where neither the precharge nor
* the evaluate stack drives sb. The keeper holds it high through sa and state,
* both low in reset. It conducts only while both are low, where sb must be
* high, so it never opposes the evaluate stack.
Np6 k1 state vdd vdd pmos_lvt l=20n nfin=1         $ keeper, leakage only, minimum
Np7 sb sa k1 vdd pmos_lvt l=20n nfin=1             $ sa side at sb, off while sb falls
Cw8 k1 vss {wire_cap}

* output driver
Nn8 q state vss vss nmos_lvt l=20n nfin=1          $ drives the divm clock gate, 3 fins
Np8 q state vdd vdd pmos_lvt l=20n nfin=1

.ends div2
