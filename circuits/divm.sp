* ------------------------------------------------------------------------------
* divm.sp   programmable divide-by-5-to-10 counter
* ------------------------------------------------------------------------------

* The counter counts down m, m-1 ... 1 and reloads m from state 1. Reset
* holds the internal clock high and the state at 1, so the first rising clk
* edge loads m. fb is the decode of states 3 and 2 delayed by two flops,
* which puts its first rising edge on the m-th clk edge and keeps it high for
* two clk cycles. The flops are true single-phase, so every stage holds its
* node dynamically for half a clk period at most. In reset clki is high and
* every node has a static path, through a standby of any length.

.subckt divm clk m0 m1 m2 m3 rst fb vdd vss

* clock gate, clki = clk or rst
Nng1 clkn clk vss vss nmos_lvt l=20n nfin=1        $ minimum load on q
Nng2 clkn rst vss vss nmos_lvt l=20n nfin=1
Npg1 clkp rst vdd vdd pmos_lvt l=20n nfin=2        $ rst at the rail side keeps clk to clkn fast
Npg2 clkn clk clkp vdd pmos_lvt l=20n nfin=2       $ one load of 3 fins on q
Nng3 clki clkn vss vss nmos_lvt l=20n nfin=3       $ drives 24 clocked gates
Npg3 clki clkn vdd vdd pmos_lvt l=20n nfin=3
Nng4 rstb rst vss vss nmos_lvt l=20n nfin=1        $ static
Npg4 rstb rst vdd vdd pmos_lvt l=20n nfin=1
Cw1 clkn vss {wire_cap}
Cw2 clkp vss {wire_cap}
Cw3 clki vss {wire_cap}
Cw4 rstb vss {wire_cap}

* load decode, ld = state below 2
Nnl1 ld c1 vss vss nmos_lvt l=20n nfin=1           $ minimum, settles within a quarter period
Nnl2 ld c2 vss vss nmos_lvt l=20n nfin=1
Nnl3 ld c3 vss vss nmos_lvt l=20n nfin=1
Npl1 l1 c3 vdd vdd pmos_lvt l=20n nfin=1           $ three-stack, settles within a quarter period
Npl2 l2 c2 l1 vdd pmos_lvt l=20n nfin=1
Npl3 ld c1 l2 vdd pmos_lvt l=20n nfin=1
Cw5 ld vss {wire_cap}
Cw6 l1 vss {wire_cap}
Cw7 l2 vss {wire_cap}

* ------------------------------------------------------------------------------
* bit 0, next = not c0 or ld and m0
* ------------------------------------------------------------------------------

* With ld nearest a and a code bit of 0 below it, the node between them kept
* charge from the last load and shared it into a low a when ld rose again. a
* rose to 0.2 V while held, the evaluate stack leaked b low, and at 100 C the
* counter went from 2 to 0 in every other period. The code bit, which never
* changes in a run, now sits nearest a, and ld below it.

* next state
Nn01 a0 qb0 vss vss nmos_lvt l=20n nfin=1          $ minimum, settles within a quarter period
Nn02 a0 m0 x0 vss nmos_lvt l=20n nfin=1          $ static code nearest a, see below
Nn03 x0 ld vss vss nmos_lvt l=20n nfin=1
Np01 y0 ld vdd vdd pmos_lvt l=20n nfin=1
Np02 y0 m0 vdd vdd pmos_lvt l=20n nfin=1
Np03 z0 qb0 y0 vdd pmos_lvt l=20n nfin=1
Np04 a0 clki z0 vdd pmos_lvt l=20n nfin=1
Nn04 a0 rst vss vss nmos_lvt l=20n nfin=1          $ reset to state 1

* precharge and evaluate
Np05 b0 clki vdd vdd pmos_lvt l=20n nfin=1         $ precharge has the whole low phase
Nn05 b0 a0 w0 vss nmos_lvt l=20n nfin=2            $ b falls before the new state reaches a
Nn06 w0 clki vss vss nmos_lvt l=20n nfin=2
Np06 b0 rstb vdd vdd pmos_lvt l=20n nfin=1         $ reset to state 1

* output latch
Np07 qb0 b0 vdd vdd pmos_lvt l=20n nfin=1          $ minimum, one inverter
Nn07 qb0 clki v0 vss nmos_lvt l=20n nfin=1
Nn08 v0 b0 vss vss nmos_lvt l=20n nfin=1

* true output
Nn09 c0 qb0 vss vss nmos_lvt l=20n nfin=1          $ four gate pairs at most
Np09 c0 qb0 vdd vdd pmos_lvt l=20n nfin=1
Cw10 a0 vss {wire_cap}
Cw11 x0 vss {wire_cap}
Cw12 y0 vss {wire_cap}
Cw13 z0 vss {wire_cap}
Cw14 b0 vss {wire_cap}
Cw15 w0 vss {wire_cap}
Cw16 qb0 vss {wire_cap}
Cw17 v0 vss {wire_cap}
Cw18 c0 vss {wire_cap}

* ------------------------------------------------------------------------------
* bit 1, next = c1 xnor c0 or ld and m1
* ------------------------------------------------------------------------------

* next state
Nn11 a1 c1 x1 vss nmos_lvt l=20n nfin=1            $ minimum, settles within a quarter period
Nn12 x1 c0 vss vss nmos_lvt l=20n nfin=1
Nn13 a1 qb1 u1 vss nmos_lvt l=20n nfin=1
Nn14 u1 qb0 vss vss nmos_lvt l=20n nfin=1
Nn15 a1 m1 t1 vss nmos_lvt l=20n nfin=1          $ static code nearest a
Nn16 t1 ld vss vss nmos_lvt l=20n nfin=1
Np11 y1 ld vdd vdd pmos_lvt l=20n nfin=1
Np12 y1 m1 vdd vdd pmos_lvt l=20n nfin=1
Np13 z1 qb1 y1 vdd pmos_lvt l=20n nfin=1
Np14 z1 qb0 y1 vdd pmos_lvt l=20n nfin=1
Np15 s1 c1 z1 vdd pmos_lvt l=20n nfin=1
Np16 s1 c0 z1 vdd pmos_lvt l=20n nfin=1
Np17 a1 clki s1 vdd pmos_lvt l=20n nfin=1
Nn1d a1 rst vss vss nmos_lvt l=20n nfin=1          $ holds a low in reset where m1 is 0

* precharge and evaluate
Np18 b1 clki vdd vdd pmos_lvt l=20n nfin=1         $ precharge has the whole low phase
Nn17 b1 a1 w1 vss nmos_lvt l=20n nfin=2            $ b falls before the new state reaches a
Nn18 w1 clki vss vss nmos_lvt l=20n nfin=2
Nn19 b1 rst vss vss nmos_lvt l=20n nfin=1          $ reset to state 1

* output latch
Np19 qb1 b1 vdd vdd pmos_lvt l=20n nfin=1          $ minimum, one inverter
Nn1a qb1 clki v1 vss nmos_lvt l=20n nfin=1
Nn1b v1 b1 vss vss nmos_lvt l=20n nfin=1

* true output
Nn1c c1 qb1 vss vss nmos_lvt l=20n nfin=1          $ four gate pairs at most
Np1c c1 qb1 vdd vdd pmos_lvt l=20n nfin=1
Cw20 a1 vss {wire_cap}
Cw21 x1 vss {wire_cap}
Cw22 u1 vss {wire_cap}
Cw23 t1 vss {wire_cap}
Cw24 y1 vss {wire_cap}
Cw25 z1 vss {wire_cap}
Cw26 s1 vss {wire_cap}
Cw27 b1 vss {wire_cap}
Cw28 w1 vss {wire_cap}
Cw29 qb1 vss {wire_cap}
Cw30 v1 vss {wire_cap}
Cw31 c1 vss {wire_cap}

* ------------------------------------------------------------------------------
* bit 2, next = c2 and (c1 or c0) or state 8 or ld and m2
* ------------------------------------------------------------------------------

* next state
Nn21 a2 c2 x2 vss nmos_lvt l=20n nfin=1            $ minimum, settles within a quarter period
Nn22 x2 c1 vss vss nmos_lvt l=20n nfin=1
Nn23 x2 c0 vss vss nmos_lvt l=20n nfin=1
Nn24 a2 c3 u2 vss nmos_lvt l=20n nfin=1
Nn25 u2 qb1 r2 vss nmos_lvt l=20n nfin=1
Nn26 r2 qb0 vss vss nmos_lvt l=20n nfin=1
Nn27 a2 m2 t2 vss nmos_lvt l=20n nfin=1          $ static code nearest a
Nn28 t2 ld vss vss nmos_lvt l=20n nfin=1
Np21 y2 ld vdd vdd pmos_lvt l=20n nfin=1
Np22 y2 m2 vdd vdd pmos_lvt l=20n nfin=1
Np23 z2 c3 y2 vdd pmos_lvt l=20n nfin=1
Np24 z2 qb1 y2 vdd pmos_lvt l=20n nfin=1
Np25 z2 qb0 y2 vdd pmos_lvt l=20n nfin=1
Np26 s2 c2 z2 vdd pmos_lvt l=20n nfin=1
Np27 p2 c1 z2 vdd pmos_lvt l=20n nfin=1
Np28 s2 c0 p2 vdd pmos_lvt l=20n nfin=1
Np29 a2 clki s2 vdd pmos_lvt l=20n nfin=1
Nn2g a2 rst vss vss nmos_lvt l=20n nfin=1          $ holds a low in reset where m2 is 0

* precharge and evaluate
Np2a b2 clki vdd vdd pmos_lvt l=20n nfin=1         $ precharge has the whole low phase
Nn2a b2 a2 w2 vss nmos_lvt l=20n nfin=2            $ b falls before the new state reaches a
Nn2b w2 clki vss vss nmos_lvt l=20n nfin=2
Nn2c b2 rst vss vss nmos_lvt l=20n nfin=1          $ reset to state 1

* output latch
Np2d qb2 b2 vdd vdd pmos_lvt l=20n nfin=1          $ minimum, one inverter
Nn2d qb2 clki v2 vss nmos_lvt l=20n nfin=1
Nn2e v2 b2 vss vss nmos_lvt l=20n nfin=1

* true output
Nn2f c2 qb2 vss vss nmos_lvt l=20n nfin=1          $ four gate pairs at most
Np2f c2 qb2 vdd vdd pmos_lvt l=20n nfin=1
Cw40 a2 vss {wire_cap}
Cw41 x2 vss {wire_cap}
Cw42 u2 vss {wire_cap}
Cw43 r2 vss {wire_cap}
Cw44 t2 vss {wire_cap}
Cw45 y2 vss {wire_cap}
Cw46 z2 vss {wire_cap}
Cw47 s2 vss {wire_cap}
Cw48 p2 vss {wire_cap}
Cw49 b2 vss {wire_cap}
Cw50 w2 vss {wire_cap}
Cw51 qb2 vss {wire_cap}
Cw52 v2 vss {wire_cap}
Cw53 c2 vss {wire_cap}

* ------------------------------------------------------------------------------
* bit 3, next = c3 and (c1 or c0) or ld and m3
* ------------------------------------------------------------------------------

* next state
Nn31 a3 c3 x3 vss nmos_lvt l=20n nfin=1            $ minimum, settles within a quarter period
Nn32 x3 c1 vss vss nmos_lvt l=20n nfin=1
Nn33 x3 c0 vss vss nmos_lvt l=20n nfin=1
Nn34 a3 m3 t3 vss nmos_lvt l=20n nfin=1          $ static code nearest a
Nn35 t3 ld vss vss nmos_lvt l=20n nfin=1
Np31 y3 ld vdd vdd pmos_lvt l=20n nfin=1
Np32 y3 m3 vdd vdd pmos_lvt l=20n nfin=1
Np33 s3 c3 y3 vdd pmos_lvt l=20n nfin=1
Np34 p3 c1 y3 vdd pmos_lvt l=20n nfin=1
Np35 s3 c0 p3 vdd pmos_lvt l=20n nfin=1
Np36 a3 clki s3 vdd pmos_lvt l=20n nfin=1
Nn3d a3 rst vss vss nmos_lvt l=20n nfin=1          $ holds a low in reset where m3 is 0

* precharge and evaluate
Np37 b3 clki vdd vdd pmos_lvt l=20n nfin=1         $ precharge has the whole low phase
Nn37 b3 a3 w3 vss nmos_lvt l=20n nfin=2            $ b falls before the new state reaches a
Nn38 w3 clki vss vss nmos_lvt l=20n nfin=2
Nn39 b3 rst vss vss nmos_lvt l=20n nfin=1          $ reset to state 1

* output latch
Np39 qb3 b3 vdd vdd pmos_lvt l=20n nfin=1          $ minimum, one inverter
Nn3a qb3 clki v3 vss nmos_lvt l=20n nfin=1
Nn3b v3 b3 vss vss nmos_lvt l=20n nfin=1

* true output
Nn3c c3 qb3 vss vss nmos_lvt l=20n nfin=1          $ four gate pairs at most
Np3c c3 qb3 vdd vdd pmos_lvt l=20n nfin=1
Cw60 a3 vss {wire_cap}
Cw61 x3 vss {wire_cap}
Cw62 t3 vss {wire_cap}
Cw63 y3 vss {wire_cap}
Cw64 s3 vss {wire_cap}
Cw65 p3 vss {wire_cap}
Cw66 b3 vss {wire_cap}
Cw67 w3 vss {wire_cap}
Cw68 qb3 vss {wire_cap}
Cw69 v3 vss {wire_cap}
Cw70 c3 vss {wire_cap}

* ------------------------------------------------------------------------------
* fb pipeline, decode of states 3 and 2
* ------------------------------------------------------------------------------

* decode flop, fb1 high in states 3 and 2
Nn41 a4 c3 vss vss nmos_lvt l=20n nfin=1           $ minimum, settles within a quarter period
Nn42 a4 c2 vss vss nmos_lvt l=20n nfin=1
Nn43 a4 qb1 vss vss nmos_lvt l=20n nfin=1
Np41 y4 c3 vdd vdd pmos_lvt l=20n nfin=1
Np42 z4 c2 y4 vdd pmos_lvt l=20n nfin=1
Np43 s4 qb1 z4 vdd pmos_lvt l=20n nfin=1
Np44 a4 clki s4 vdd pmos_lvt l=20n nfin=1
Nn44 a4 rst vss vss nmos_lvt l=20n nfin=1          $ reset to fb low

* precharge and evaluate
Np45 b4 clki vdd vdd pmos_lvt l=20n nfin=1         $ precharge has the whole low phase
Nn45 b4 a4 w4 vss nmos_lvt l=20n nfin=2            $ b falls before the new state reaches a
Nn46 w4 clki vss vss nmos_lvt l=20n nfin=2
Np46 b4 rstb vdd vdd pmos_lvt l=20n nfin=1         $ reset to fb low

* output latch
Np47 fb1 b4 vdd vdd pmos_lvt l=20n nfin=1          $ minimum, one gate pair
Nn47 fb1 clki v4 vss nmos_lvt l=20n nfin=1
Nn48 v4 b4 vss vss nmos_lvt l=20n nfin=1
Cw80 a4 vss {wire_cap}
Cw81 y4 vss {wire_cap}
Cw82 z4 vss {wire_cap}
Cw83 s4 vss {wire_cap}
Cw84 b4 vss {wire_cap}
Cw85 w4 vss {wire_cap}
Cw86 fb1 vss {wire_cap}
Cw87 v4 vss {wire_cap}

* output flop, fb one clk later
Nn51 a5 fb1 vss vss nmos_lvt l=20n nfin=1          $ minimum, one evaluate gate
Np51 s5 fb1 vdd vdd pmos_lvt l=20n nfin=1
Np52 a5 clki s5 vdd pmos_lvt l=20n nfin=1
Nn59 a5 rst vss vss nmos_lvt l=20n nfin=1          $ holds a low in reset, fb1 is low there

* While fb is low, each rising clk edge turns on the output pull-down of this
* flop before b5 has discharged, so fbb dips. The evaluate stack is made three
* times stronger than that pull-down to keep the dip far from the threshold of
* the fb driver, which would otherwise pass it to the detector as a false edge.
Np53 b5 clki vdd vdd pmos_lvt l=20n nfin=1         $ precharge has the whole low phase
Nn53 b5 a5 w5 vss nmos_lvt l=20n nfin=3            $ three times the output pull-down
Nn54 w5 clki vss vss nmos_lvt l=20n nfin=3
Nn55 b5 rst vss vss nmos_lvt l=20n nfin=1          $ reset to fb low

* output latch
Np56 fbb b5 vdd vdd pmos_lvt l=20n nfin=1          $ minimum, one inverter
Nn56 fbb clki v5 vss nmos_lvt l=20n nfin=1
Nn57 v5 b5 vss vss nmos_lvt l=20n nfin=1

* driver
Nn58 fb fbb vss vss nmos_lvt l=20n nfin=2          $ detector input and wire
Np58 fb fbb vdd vdd pmos_lvt l=20n nfin=2
Cw90 a5 vss {wire_cap}
Cw91 s5 vss {wire_cap}
Cw92 b5 vss {wire_cap}
Cw93 w5 vss {wire_cap}
Cw94 fbb vss {wire_cap}
Cw95 v5 vss {wire_cap}

.ends divm
