* ------------------------------------------------------------------------------
* refdel.sp   four-bit reference delay line with switched gate loads
* ------------------------------------------------------------------------------

* Six static inverters, so out keeps the polarity of in. The four middle
* nodes x1 to x4 carry fifteen equal switched cells. A cell is the gate of
* an nmos on the node over a plate that a switch ties to vss. Its
* capacitance grows from ss to ff as the stages' drive does, where an ideal
* capacitor scaled by cap_scale would shrink, so the step spreads about 1.3
* between ss and ff instead of 3.4. Bit k switches 2^k cells, so that the wire
* and devices that a cell leaves on its node when off count alike for every
* bit and the bits keep binary ratios. Bits 3 and 2 have cells on every node
* and bit 1 on one rising and one falling node, so that rising and falling
* edges see the same steps. Bit 0 sits on x4, which falls for a rising edge
* at in. The gate holds its full capacitance only above threshold, so a
* cell on x1, which rises, gave 0.4 of bit 1's step at ff and 0 C, and on
* x4 it gives half. A cell only slows an edge and never makes one.
* Each switch gate ramps through a resistor, so that a cell switched onto a
* node that sits high draws its charge slowly against the stage that holds
* the node. The short conducts only while the node is high, so a resistor
* holds each plate at DC. Without it the operating point of the refdel bench
* failed at ss and 0 C and at ff and 0 C, singular at the cells.

.subckt refdel in d0 d1 d2 d3 out vdd vss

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
N1n       x1     x0     vss    vss  nmos_lvt l=20n nfin=1      $ least fixed load, the cells set the range
N1p       x1     x0     vdd    vdd  pmos_lvt l=20n nfin=1
Cwx1      x1     vss {wire_cap}
N1c1      x1c1   x1     x1c1   vss  nmos_lvt l=20n nfin=37     $ bit 3, one cell a step, 28 ps at ss by the tables
N1s1      x1c1   g3     vss    vss  nmos_lvt l=20n nfin=2      $ switch RC under 6 ps at ss
N1h1      x1c1   g3     x1     vdd  pmos_lvt l=20n nfin=1      $ shorts it while off, so it holds no charge
R1l1      x1c1   vss    {1g*res_scale}                        $ holds the plate at DC, 1 nA from a high node
Cw1c1     x1c1   vss {wire_cap}
N1c2      x1c2   x1     x1c2   vss  nmos_lvt l=20n nfin=37
N1s2      x1c2   g3     vss    vss  nmos_lvt l=20n nfin=2
N1h2      x1c2   g3     x1     vdd  pmos_lvt l=20n nfin=1
R1l2      x1c2   vss    {1g*res_scale}
Cw1c2     x1c2   vss {wire_cap}
N1c3      x1c3   x1     x1c3   vss  nmos_lvt l=20n nfin=37
N1s3      x1c3   g2     vss    vss  nmos_lvt l=20n nfin=2
N1h3      x1c3   g2     x1     vdd  pmos_lvt l=20n nfin=1
R1l3      x1c3   vss    {1g*res_scale}
Cw1c3     x1c3   vss {wire_cap}

* stage 2
N2n       x2     x1     vss    vss  nmos_lvt l=20n nfin=1
N2p       x2     x1     vdd    vdd  pmos_lvt l=20n nfin=1
Cwx2      x2     vss {wire_cap}
N2c1      x2c1   x2     x2c1   vss  nmos_lvt l=20n nfin=37
N2s1      x2c1   g3     vss    vss  nmos_lvt l=20n nfin=2
N2h1      x2c1   g3     x2     vdd  pmos_lvt l=20n nfin=1
R2l1      x2c1   vss    {1g*res_scale}
Cw2c1     x2c1   vss {wire_cap}
N2c2      x2c2   x2     x2c2   vss  nmos_lvt l=20n nfin=37
N2s2      x2c2   g3     vss    vss  nmos_lvt l=20n nfin=2
N2h2      x2c2   g3     x2     vdd  pmos_lvt l=20n nfin=1
R2l2      x2c2   vss    {1g*res_scale}
Cw2c2     x2c2   vss {wire_cap}
N2c3      x2c3   x2     x2c3   vss  nmos_lvt l=20n nfin=37
N2s3      x2c3   g2     vss    vss  nmos_lvt l=20n nfin=2
N2h3      x2c3   g2     x2     vdd  pmos_lvt l=20n nfin=1
R2l3      x2c3   vss    {1g*res_scale}
Cw2c3     x2c3   vss {wire_cap}
N2c4      x2c4   x2     x2c4   vss  nmos_lvt l=20n nfin=37
N2s4      x2c4   g1     vss    vss  nmos_lvt l=20n nfin=2
N2h4      x2c4   g1     x2     vdd  pmos_lvt l=20n nfin=1
R2l4      x2c4   vss    {1g*res_scale}
Cw2c4     x2c4   vss {wire_cap}

* stage 3
N3n       x3     x2     vss    vss  nmos_lvt l=20n nfin=1
N3p       x3     x2     vdd    vdd  pmos_lvt l=20n nfin=1
Cwx3      x3     vss {wire_cap}
N3c1      x3c1   x3     x3c1   vss  nmos_lvt l=20n nfin=37
N3s1      x3c1   g3     vss    vss  nmos_lvt l=20n nfin=2
N3h1      x3c1   g3     x3     vdd  pmos_lvt l=20n nfin=1
R3l1      x3c1   vss    {1g*res_scale}
Cw3c1     x3c1   vss {wire_cap}
N3c2      x3c2   x3     x3c2   vss  nmos_lvt l=20n nfin=37
N3s2      x3c2   g3     vss    vss  nmos_lvt l=20n nfin=2
N3h2      x3c2   g3     x3     vdd  pmos_lvt l=20n nfin=1
R3l2      x3c2   vss    {1g*res_scale}
Cw3c2     x3c2   vss {wire_cap}
N3c3      x3c3   x3     x3c3   vss  nmos_lvt l=20n nfin=37
N3s3      x3c3   g2     vss    vss  nmos_lvt l=20n nfin=2
N3h3      x3c3   g2     x3     vdd  pmos_lvt l=20n nfin=1
R3l3      x3c3   vss    {1g*res_scale}
Cw3c3     x3c3   vss {wire_cap}
N3c4      x3c4   x3     x3c4   vss  nmos_lvt l=20n nfin=37
N3s4      x3c4   g1     vss    vss  nmos_lvt l=20n nfin=2
N3h4      x3c4   g1     x3     vdd  pmos_lvt l=20n nfin=1
R3l4      x3c4   vss    {1g*res_scale}
Cw3c4     x3c4   vss {wire_cap}

* stage 4
N4n       x4     x3     vss    vss  nmos_lvt l=20n nfin=1
N4p       x4     x3     vdd    vdd  pmos_lvt l=20n nfin=1
Cwx4      x4     vss {wire_cap}
N4c1      x4c1   x4     x4c1   vss  nmos_lvt l=20n nfin=37
N4s1      x4c1   g3     vss    vss  nmos_lvt l=20n nfin=2
N4h1      x4c1   g3     x4     vdd  pmos_lvt l=20n nfin=1
R4l1      x4c1   vss    {1g*res_scale}
Cw4c1     x4c1   vss {wire_cap}
N4c2      x4c2   x4     x4c2   vss  nmos_lvt l=20n nfin=37
N4s2      x4c2   g3     vss    vss  nmos_lvt l=20n nfin=2
N4h2      x4c2   g3     x4     vdd  pmos_lvt l=20n nfin=1
R4l2      x4c2   vss    {1g*res_scale}
Cw4c2     x4c2   vss {wire_cap}
N4c3      x4c3   x4     x4c3   vss  nmos_lvt l=20n nfin=37
N4s3      x4c3   g2     vss    vss  nmos_lvt l=20n nfin=2
N4h3      x4c3   g2     x4     vdd  pmos_lvt l=20n nfin=1
R4l3      x4c3   vss    {1g*res_scale}
Cw4c3     x4c3   vss {wire_cap}
N4c4      x4c4   x4     x4c4   vss  nmos_lvt l=20n nfin=37
N4s4      x4c4   g0     vss    vss  nmos_lvt l=20n nfin=2
N4h4      x4c4   g0     x4     vdd  pmos_lvt l=20n nfin=1
R4l4      x4c4   vss    {1g*res_scale}
Cw4c4     x4c4   vss {wire_cap}

* ------------------------------------------------------------------------------
* Output stage
* ------------------------------------------------------------------------------

Noutn     out    x4     vss    vss  nmos_lvt l=20n nfin=4      $ detector, two flops and wire in 12 ps at ss
Noutp     out    x4     vdd    vdd  pmos_lvt l=20n nfin=4

* ------------------------------------------------------------------------------
* Code lines
* ------------------------------------------------------------------------------

* The ramp's time constant is 150 ps at tt on bit 3, so a code written on
* the falling reference edge settles within 1 ns at ss, half a period.

* bit 0
Nc0an     c0     d0     vss    vss  nmos_lvt l=20n nfin=1      $ static control line
Nc0ap     c0     d0     vdd    vdd  pmos_lvt l=20n nfin=1
Nc0bn     e0     c0     vss    vss  nmos_lvt l=20n nfin=1
Nc0bp     e0     c0     vdd    vdd  pmos_lvt l=20n nfin=1
Rg0       e0     g0     {110k*res_scale}                     $ 150 ps on bit 3 at tt
Cwc0      c0     vss {wire_cap}
Cwe0      e0     vss {wire_cap}
Cwg0      g0     vss {wire_cap}

* bit 1
Nc1an     c1     d1     vss    vss  nmos_lvt l=20n nfin=1
Nc1ap     c1     d1     vdd    vdd  pmos_lvt l=20n nfin=1
Nc1bn     e1     c1     vss    vss  nmos_lvt l=20n nfin=1
Nc1bp     e1     c1     vdd    vdd  pmos_lvt l=20n nfin=1
Rg1       e1     g1     {110k*res_scale}
Cwc1      c1     vss {wire_cap}
Cwe1      e1     vss {wire_cap}
Cwg1      g1     vss {wire_cap}

* bit 2
Nc2an     c2     d2     vss    vss  nmos_lvt l=20n nfin=1
Nc2ap     c2     d2     vdd    vdd  pmos_lvt l=20n nfin=1
Nc2bn     e2     c2     vss    vss  nmos_lvt l=20n nfin=1
Nc2bp     e2     c2     vdd    vdd  pmos_lvt l=20n nfin=1
Rg2       e2     g2     {110k*res_scale}
Cwc2      c2     vss {wire_cap}
Cwe2      e2     vss {wire_cap}
Cwg2      g2     vss {wire_cap}

* bit 3
Nc3an     c3     d3     vss    vss  nmos_lvt l=20n nfin=1
Nc3ap     c3     d3     vdd    vdd  pmos_lvt l=20n nfin=1
Nc3bn     e3     c3     vss    vss  nmos_lvt l=20n nfin=1
Nc3bp     e3     c3     vdd    vdd  pmos_lvt l=20n nfin=1
Rg3       e3     g3     {110k*res_scale}
Cwc3      c3     vss {wire_cap}
Cwe3      e3     vss {wire_cap}
Cwg3      g3     vss {wire_cap}

.ends refdel
