* ------------------------------------------------------------------------------
* refdel.sp   five-bit reference delay line with switched gate loads
* ------------------------------------------------------------------------------

* Six static inverters, so out keeps the polarity of in. The four middle
* nodes x1 to x4 carry 31 equal switched cells. A cell is the gate of an
* nmos on the node over a plate that a switch ties to vss. Its capacitance
* grows from ss to ff as the stages' drive does, where an ideal capacitor
* scaled by cap_scale would shrink, so the step spreads about 1.4 between ss
* and ff instead of 3.4. Bit k switches 2^k cells, so that the wire and
* devices that a cell leaves on its node when off count alike for every bit
* and the bits keep binary ratios. An off cell leaves its plate's wire and
* its switch's drain on the node, about 0.37 fF, whatever the cell's size,
* so the switched stages have 4 fins and the cells 100. The 31 off cells
* then cost a quarter of the delay at code 0 that they would on 1-fin
* stages, where code 0 came to 268 ps at ss and 100 C with 37-fin cells.
* Bits 4, 3 and 2 have 4, 2 and 1 cells on every node and bit 1 one on x2
* and one on x3, so that rising and falling edges see the same steps. Bit 0
* sits on x4, which falls for a rising edge at in. The gate holds its full
* capacitance only above threshold, so a cell on x1, which rises, gave 0.4
* of bit 1's step at ff and 0 C, and on x4 it gives half. A cell only slows
* an edge and never makes one.
* Each switch gate ramps through a resistor, so that a cell switched onto a
* node that sits high draws its charge slowly against the stage that holds
* the node. The short conducts only while the node is high, so a resistor
* holds each plate at DC. Without it the operating point of the refdel bench
* failed at ss and 0 C and at ff and 0 C, singular at the cells, and with
* 1 GOhm beside the 100-fin cells the loop's settling deck failed it at ff.

.subckt refdel in d0 d1 d2 d3 d4 out vdd vss

* ------------------------------------------------------------------------------
* Input stage
* ------------------------------------------------------------------------------

Ninn      x0     in     vss    vss  nmos_lvt l=20n nfin=2      $ x0 settles in 12 ps at ss
Ninp      x0     in     vdd    vdd  pmos_lvt l=20n nfin=2
Cwx0      x0     vss {wire_cap}

* ------------------------------------------------------------------------------
* Switched stages
* ------------------------------------------------------------------------------

* stage 1
N1n       x1     x0     vss    vss  nmos_lvt l=20n nfin=4      $ off cells' wire costs a quarter of 1 fin's
N1p       x1     x0     vdd    vdd  pmos_lvt l=20n nfin=4
Cwx1      x1     vss {wire_cap}
N1c1      x1c1   x1     x1c1   vss  nmos_lvt l=20n nfin=100    $ one cell a step, 19 ps at ss by the tables
N1s1      x1c1   g4     vss    vss  nmos_lvt l=20n nfin=5      $ switch RC under 6 ps at ss
N1h1      x1c1   g4     x1     vdd  pmos_lvt l=20n nfin=1      $ shorts it while off, so it holds no charge
R1l1      x1c1   vss    {100meg*res_scale}                         $ holds the plate at DC, 7 nA from a high node
Cw1c1     x1c1   vss {wire_cap}
N1c2      x1c2   x1     x1c2   vss  nmos_lvt l=20n nfin=100
N1s2      x1c2   g4     vss    vss  nmos_lvt l=20n nfin=5
N1h2      x1c2   g4     x1     vdd  pmos_lvt l=20n nfin=1
R1l2      x1c2   vss    {100meg*res_scale}
Cw1c2     x1c2   vss {wire_cap}
N1c3      x1c3   x1     x1c3   vss  nmos_lvt l=20n nfin=100
N1s3      x1c3   g4     vss    vss  nmos_lvt l=20n nfin=5
N1h3      x1c3   g4     x1     vdd  pmos_lvt l=20n nfin=1
R1l3      x1c3   vss    {100meg*res_scale}
Cw1c3     x1c3   vss {wire_cap}
N1c4      x1c4   x1     x1c4   vss  nmos_lvt l=20n nfin=100
N1s4      x1c4   g4     vss    vss  nmos_lvt l=20n nfin=5
N1h4      x1c4   g4     x1     vdd  pmos_lvt l=20n nfin=1
R1l4      x1c4   vss    {100meg*res_scale}
Cw1c4     x1c4   vss {wire_cap}
N1c5      x1c5   x1     x1c5   vss  nmos_lvt l=20n nfin=100
N1s5      x1c5   g3     vss    vss  nmos_lvt l=20n nfin=5
N1h5      x1c5   g3     x1     vdd  pmos_lvt l=20n nfin=1
R1l5      x1c5   vss    {100meg*res_scale}
Cw1c5     x1c5   vss {wire_cap}
N1c6      x1c6   x1     x1c6   vss  nmos_lvt l=20n nfin=100
N1s6      x1c6   g3     vss    vss  nmos_lvt l=20n nfin=5
N1h6      x1c6   g3     x1     vdd  pmos_lvt l=20n nfin=1
R1l6      x1c6   vss    {100meg*res_scale}
Cw1c6     x1c6   vss {wire_cap}
N1c7      x1c7   x1     x1c7   vss  nmos_lvt l=20n nfin=100
N1s7      x1c7   g2     vss    vss  nmos_lvt l=20n nfin=5
N1h7      x1c7   g2     x1     vdd  pmos_lvt l=20n nfin=1
R1l7      x1c7   vss    {100meg*res_scale}
Cw1c7     x1c7   vss {wire_cap}

* stage 2
N2n       x2     x1     vss    vss  nmos_lvt l=20n nfin=4
N2p       x2     x1     vdd    vdd  pmos_lvt l=20n nfin=4
Cwx2      x2     vss {wire_cap}
N2c1      x2c1   x2     x2c1   vss  nmos_lvt l=20n nfin=100
N2s1      x2c1   g4     vss    vss  nmos_lvt l=20n nfin=5
N2h1      x2c1   g4     x2     vdd  pmos_lvt l=20n nfin=1
R2l1      x2c1   vss    {100meg*res_scale}
Cw2c1     x2c1   vss {wire_cap}
N2c2      x2c2   x2     x2c2   vss  nmos_lvt l=20n nfin=100
N2s2      x2c2   g4     vss    vss  nmos_lvt l=20n nfin=5
N2h2      x2c2   g4     x2     vdd  pmos_lvt l=20n nfin=1
R2l2      x2c2   vss    {100meg*res_scale}
Cw2c2     x2c2   vss {wire_cap}
N2c3      x2c3   x2     x2c3   vss  nmos_lvt l=20n nfin=100
N2s3      x2c3   g4     vss    vss  nmos_lvt l=20n nfin=5
N2h3      x2c3   g4     x2     vdd  pmos_lvt l=20n nfin=1
R2l3      x2c3   vss    {100meg*res_scale}
Cw2c3     x2c3   vss {wire_cap}
N2c4      x2c4   x2     x2c4   vss  nmos_lvt l=20n nfin=100
N2s4      x2c4   g4     vss    vss  nmos_lvt l=20n nfin=5
N2h4      x2c4   g4     x2     vdd  pmos_lvt l=20n nfin=1
R2l4      x2c4   vss    {100meg*res_scale}
Cw2c4     x2c4   vss {wire_cap}
N2c5      x2c5   x2     x2c5   vss  nmos_lvt l=20n nfin=100
N2s5      x2c5   g3     vss    vss  nmos_lvt l=20n nfin=5
N2h5      x2c5   g3     x2     vdd  pmos_lvt l=20n nfin=1
R2l5      x2c5   vss    {100meg*res_scale}
Cw2c5     x2c5   vss {wire_cap}
N2c6      x2c6   x2     x2c6   vss  nmos_lvt l=20n nfin=100
N2s6      x2c6   g3     vss    vss  nmos_lvt l=20n nfin=5
N2h6      x2c6   g3     x2     vdd  pmos_lvt l=20n nfin=1
R2l6      x2c6   vss    {100meg*res_scale}
Cw2c6     x2c6   vss {wire_cap}
N2c7      x2c7   x2     x2c7   vss  nmos_lvt l=20n nfin=100
N2s7      x2c7   g2     vss    vss  nmos_lvt l=20n nfin=5
N2h7      x2c7   g2     x2     vdd  pmos_lvt l=20n nfin=1
R2l7      x2c7   vss    {100meg*res_scale}
Cw2c7     x2c7   vss {wire_cap}
N2c8      x2c8   x2     x2c8   vss  nmos_lvt l=20n nfin=100
N2s8      x2c8   g1     vss    vss  nmos_lvt l=20n nfin=5
N2h8      x2c8   g1     x2     vdd  pmos_lvt l=20n nfin=1
R2l8      x2c8   vss    {100meg*res_scale}
Cw2c8     x2c8   vss {wire_cap}

* stage 3
N3n       x3     x2     vss    vss  nmos_lvt l=20n nfin=4
N3p       x3     x2     vdd    vdd  pmos_lvt l=20n nfin=4
Cwx3      x3     vss {wire_cap}
N3c1      x3c1   x3     x3c1   vss  nmos_lvt l=20n nfin=100
N3s1      x3c1   g4     vss    vss  nmos_lvt l=20n nfin=5
N3h1      x3c1   g4     x3     vdd  pmos_lvt l=20n nfin=1
R3l1      x3c1   vss    {100meg*res_scale}
Cw3c1     x3c1   vss {wire_cap}
N3c2      x3c2   x3     x3c2   vss  nmos_lvt l=20n nfin=100
N3s2      x3c2   g4     vss    vss  nmos_lvt l=20n nfin=5
N3h2      x3c2   g4     x3     vdd  pmos_lvt l=20n nfin=1
R3l2      x3c2   vss    {100meg*res_scale}
Cw3c2     x3c2   vss {wire_cap}
N3c3      x3c3   x3     x3c3   vss  nmos_lvt l=20n nfin=100
N3s3      x3c3   g4     vss    vss  nmos_lvt l=20n nfin=5
N3h3      x3c3   g4     x3     vdd  pmos_lvt l=20n nfin=1
R3l3      x3c3   vss    {100meg*res_scale}
Cw3c3     x3c3   vss {wire_cap}
N3c4      x3c4   x3     x3c4   vss  nmos_lvt l=20n nfin=100
N3s4      x3c4   g4     vss    vss  nmos_lvt l=20n nfin=5
N3h4      x3c4   g4     x3     vdd  pmos_lvt l=20n nfin=1
R3l4      x3c4   vss    {100meg*res_scale}
Cw3c4     x3c4   vss {wire_cap}
N3c5      x3c5   x3     x3c5   vss  nmos_lvt l=20n nfin=100
N3s5      x3c5   g3     vss    vss  nmos_lvt l=20n nfin=5
N3h5      x3c5   g3     x3     vdd  pmos_lvt l=20n nfin=1
R3l5      x3c5   vss    {100meg*res_scale}
Cw3c5     x3c5   vss {wire_cap}
N3c6      x3c6   x3     x3c6   vss  nmos_lvt l=20n nfin=100
N3s6      x3c6   g3     vss    vss  nmos_lvt l=20n nfin=5
N3h6      x3c6   g3     x3     vdd  pmos_lvt l=20n nfin=1
R3l6      x3c6   vss    {100meg*res_scale}
Cw3c6     x3c6   vss {wire_cap}
N3c7      x3c7   x3     x3c7   vss  nmos_lvt l=20n nfin=100
N3s7      x3c7   g2     vss    vss  nmos_lvt l=20n nfin=5
N3h7      x3c7   g2     x3     vdd  pmos_lvt l=20n nfin=1
R3l7      x3c7   vss    {100meg*res_scale}
Cw3c7     x3c7   vss {wire_cap}
N3c8      x3c8   x3     x3c8   vss  nmos_lvt l=20n nfin=100
N3s8      x3c8   g1     vss    vss  nmos_lvt l=20n nfin=5
N3h8      x3c8   g1     x3     vdd  pmos_lvt l=20n nfin=1
R3l8      x3c8   vss    {100meg*res_scale}
Cw3c8     x3c8   vss {wire_cap}

* stage 4
N4n       x4     x3     vss    vss  nmos_lvt l=20n nfin=4
N4p       x4     x3     vdd    vdd  pmos_lvt l=20n nfin=4
Cwx4      x4     vss {wire_cap}
N4c1      x4c1   x4     x4c1   vss  nmos_lvt l=20n nfin=100
N4s1      x4c1   g4     vss    vss  nmos_lvt l=20n nfin=5
N4h1      x4c1   g4     x4     vdd  pmos_lvt l=20n nfin=1
R4l1      x4c1   vss    {100meg*res_scale}
Cw4c1     x4c1   vss {wire_cap}
N4c2      x4c2   x4     x4c2   vss  nmos_lvt l=20n nfin=100
N4s2      x4c2   g4     vss    vss  nmos_lvt l=20n nfin=5
N4h2      x4c2   g4     x4     vdd  pmos_lvt l=20n nfin=1
R4l2      x4c2   vss    {100meg*res_scale}
Cw4c2     x4c2   vss {wire_cap}
N4c3      x4c3   x4     x4c3   vss  nmos_lvt l=20n nfin=100
N4s3      x4c3   g4     vss    vss  nmos_lvt l=20n nfin=5
N4h3      x4c3   g4     x4     vdd  pmos_lvt l=20n nfin=1
R4l3      x4c3   vss    {100meg*res_scale}
Cw4c3     x4c3   vss {wire_cap}
N4c4      x4c4   x4     x4c4   vss  nmos_lvt l=20n nfin=100
N4s4      x4c4   g4     vss    vss  nmos_lvt l=20n nfin=5
N4h4      x4c4   g4     x4     vdd  pmos_lvt l=20n nfin=1
R4l4      x4c4   vss    {100meg*res_scale}
Cw4c4     x4c4   vss {wire_cap}
N4c5      x4c5   x4     x4c5   vss  nmos_lvt l=20n nfin=100
N4s5      x4c5   g3     vss    vss  nmos_lvt l=20n nfin=5
N4h5      x4c5   g3     x4     vdd  pmos_lvt l=20n nfin=1
R4l5      x4c5   vss    {100meg*res_scale}
Cw4c5     x4c5   vss {wire_cap}
N4c6      x4c6   x4     x4c6   vss  nmos_lvt l=20n nfin=100
N4s6      x4c6   g3     vss    vss  nmos_lvt l=20n nfin=5
N4h6      x4c6   g3     x4     vdd  pmos_lvt l=20n nfin=1
R4l6      x4c6   vss    {100meg*res_scale}
Cw4c6     x4c6   vss {wire_cap}
N4c7      x4c7   x4     x4c7   vss  nmos_lvt l=20n nfin=100
N4s7      x4c7   g2     vss    vss  nmos_lvt l=20n nfin=5
N4h7      x4c7   g2     x4     vdd  pmos_lvt l=20n nfin=1
R4l7      x4c7   vss    {100meg*res_scale}
Cw4c7     x4c7   vss {wire_cap}
N4c8      x4c8   x4     x4c8   vss  nmos_lvt l=20n nfin=100
N4s8      x4c8   g0     vss    vss  nmos_lvt l=20n nfin=5
N4h8      x4c8   g0     x4     vdd  pmos_lvt l=20n nfin=1
R4l8      x4c8   vss    {100meg*res_scale}
Cw4c8     x4c8   vss {wire_cap}

* ------------------------------------------------------------------------------
* Output stage
* ------------------------------------------------------------------------------

Noutn     out    x4     vss    vss  nmos_lvt l=20n nfin=4      $ detector, two flops and wire in 12 ps at ss
Noutp     out    x4     vdd    vdd  pmos_lvt l=20n nfin=4

* ------------------------------------------------------------------------------
* Code lines
* ------------------------------------------------------------------------------

* The ramp's time constant is 165 ps at tt on bits 3 and 4, with the switch
* gates near their final level, so a code written on the falling reference
* edge settles within 1 ns at ss, half a period. Bit 4's sixteen switches
* take a buffer of twice the fins and half the resistor of bit 3's eight.

* bit 0
Nc0an     c0     d0     vss    vss  nmos_lvt l=20n nfin=1      $ static control line
Nc0ap     c0     d0     vdd    vdd  pmos_lvt l=20n nfin=1
Nc0bn     e0     c0     vss    vss  nmos_lvt l=20n nfin=1
Nc0bp     e0     c0     vdd    vdd  pmos_lvt l=20n nfin=1
Rg0       e0     g0     {52k*res_scale}                        $ 165 ps on bit 3 at tt
Cwc0      c0     vss {wire_cap}
Cwe0      e0     vss {wire_cap}
Cwg0      g0     vss {wire_cap}

* bit 1
Nc1an     c1     d1     vss    vss  nmos_lvt l=20n nfin=1
Nc1ap     c1     d1     vdd    vdd  pmos_lvt l=20n nfin=1
Nc1bn     e1     c1     vss    vss  nmos_lvt l=20n nfin=1
Nc1bp     e1     c1     vdd    vdd  pmos_lvt l=20n nfin=1
Rg1       e1     g1     {52k*res_scale}
Cwc1      c1     vss {wire_cap}
Cwe1      e1     vss {wire_cap}
Cwg1      g1     vss {wire_cap}

* bit 2
Nc2an     c2     d2     vss    vss  nmos_lvt l=20n nfin=1
Nc2ap     c2     d2     vdd    vdd  pmos_lvt l=20n nfin=1
Nc2bn     e2     c2     vss    vss  nmos_lvt l=20n nfin=1
Nc2bp     e2     c2     vdd    vdd  pmos_lvt l=20n nfin=1
Rg2       e2     g2     {52k*res_scale}
Cwc2      c2     vss {wire_cap}
Cwe2      e2     vss {wire_cap}
Cwg2      g2     vss {wire_cap}

* bit 3
Nc3an     c3     d3     vss    vss  nmos_lvt l=20n nfin=1
Nc3ap     c3     d3     vdd    vdd  pmos_lvt l=20n nfin=1
Nc3bn     e3     c3     vss    vss  nmos_lvt l=20n nfin=1
Nc3bp     e3     c3     vdd    vdd  pmos_lvt l=20n nfin=1
Rg3       e3     g3     {52k*res_scale}
Cwc3      c3     vss {wire_cap}
Cwe3      e3     vss {wire_cap}
Cwg3      g3     vss {wire_cap}

* bit 4
Nc4an     c4     d4     vss    vss  nmos_lvt l=20n nfin=1
Nc4ap     c4     d4     vdd    vdd  pmos_lvt l=20n nfin=1
Nc4bn     e4     c4     vss    vss  nmos_lvt l=20n nfin=2      $ twice the load of bit 3
Nc4bp     e4     c4     vdd    vdd  pmos_lvt l=20n nfin=2
Rg4       e4     g4     {27k*res_scale}                        $ 165 ps on sixteen switches at tt
Cwc4      c4     vss {wire_cap}
Cwe4      e4     vss {wire_cap}
Cwg4      g4     vss {wire_cap}

.ends refdel
