* ------------------------------------------------------------------------------
* vco.sp   five-stage current-starved ring with eight bands
* ------------------------------------------------------------------------------

.subckt vco vctrl b0 b1 b2 en tap vdd vss

* ------------------------------------------------------------------------------
* Enable
* ------------------------------------------------------------------------------

Nenn      enb    en     vss    vss  nmos_lvt l=20n nfin=1      $ static control line
Nenp      enb    en     vdd    vdd  pmos_lvt l=20n nfin=1      $ static control line
Cwenb     enb    vss {wire_cap}

* ------------------------------------------------------------------------------
* V-to-I converter
* ------------------------------------------------------------------------------

* The pmos input adds a falling current below mid-window, so that the
* tuning curve stays smooth where the nmos input is still off. The converter
* is 2.5 times the unit that the ring's current needs, because its noise moves
* every stage together and its noise power against the signal falls as one
* over its width. The branches are set at ss, 100 C, 0.665 V and res_scale
* 0.8, where the fixed current grows as 1/R and the branches do not. Rfix
* alone sets the bands at mid-window, where the two branches cancel.
Nvin      vbp    vctrl  sn     vss  nmos_lvt l=20n nfin=20     $ rising branch, slope 1/R above threshold
Rvin      sn     vsw    {1.32k*res_scale}               $ current ratio 1.95 at ss, 0.665 V, R x 0.8
Nvip      vbp    vctrl  sp     vdd  pmos_lvt l=20n nfin=10     $ falling branch, active below mid-window
Rvip      vdd    sp     {1.32k*res_scale}               $ equal to Rvin
Rfix      vbp    vsw    {1.88k*res_scale}               $ ratio 2.1 at tt with 2 kOhm branches, bands at vmid
Nvsw      vsw    en     vss    vss  nmos_lvt l=20n nfin=60     $ 30 mV drop at the top current

* The input devices' gates draw charge from vctrl when en turns them on.
* The dummy's channel on en vanishes at that edge and gives the charge back.
Nkick     en     vctrl  en     vss  nmos_lvt l=20n nfin=16     $ 0.8 of the nmos input, cancels the kick
Cwsn      sn     vss {wire_cap}
Cwsp      sp     vss {wire_cap}
Cwvsw     vsw    vss {wire_cap}

* bias mirrors
Npda      vbp    vbp    pdm    vdd  pmos_lvt l=20n nfin=60     $ ring current 1.07 times the reference
Npdb      pdm    vbp    vdd    vdd  pmos_lvt l=20n nfin=60
Npma      vbn    vbp    pmm    vdd  pmos_lvt l=20n nfin=60     $ full reference into the nmos diode, for noise
Npmb      pmm    vbp    vdd    vdd  pmos_lvt l=20n nfin=60
Nnda      vbn    vbn    ndm    vss  nmos_lvt l=20n nfin=60     $ nmos starve current equal to pmos
Nndb      ndm    vbn    vss    vss  nmos_lvt l=20n nfin=60
Nbpoff    vbp    en     vdd    vdd  pmos_lvt l=20n nfin=1      $ holds vbp high when disabled
Nbnoff    vbn    enb    vss    vss  nmos_lvt l=20n nfin=1      $ holds vbn low when disabled
Cwpdm     pdm    vss {wire_cap}
Cwpmm     pmm    vss {wire_cap}
Cwndm     ndm    vss {wire_cap}
Cwvbp     vbp    vss {wire_cap}
Cwvbn     vbn    vss {wire_cap}

* ------------------------------------------------------------------------------
* Band decoder, line gj high selects band < j
* ------------------------------------------------------------------------------

* g1 = not (b2 or b1 or b0)
Ng1p1     g1a    b2     vdd    vdd  pmos_lvt l=20n nfin=1      $ static, minimum size
Ng1p2     g1b    b1     g1a    vdd  pmos_lvt l=20n nfin=1
Ng1p3     g1     b0     g1b    vdd  pmos_lvt l=20n nfin=1
Ng1n1     g1     b2     vss    vss  nmos_lvt l=20n nfin=1
Ng1n2     g1     b1     vss    vss  nmos_lvt l=20n nfin=1
Ng1n3     g1     b0     vss    vss  nmos_lvt l=20n nfin=1
* g2 = not (b2 or b1)
Ng2p1     g2a    b2     vdd    vdd  pmos_lvt l=20n nfin=1
Ng2p2     g2     b1     g2a    vdd  pmos_lvt l=20n nfin=1
Ng2n1     g2     b2     vss    vss  nmos_lvt l=20n nfin=1
Ng2n2     g2     b1     vss    vss  nmos_lvt l=20n nfin=1
* g3 = not (b2 or b1 and b0)
Ng3p1     g3a    b2     vdd    vdd  pmos_lvt l=20n nfin=1
Ng3p2     g3     b1     g3a    vdd  pmos_lvt l=20n nfin=1
Ng3p3     g3     b0     g3a    vdd  pmos_lvt l=20n nfin=1
Ng3n1     g3     b2     vss    vss  nmos_lvt l=20n nfin=1
Ng3n2     g3     b1     g3b    vss  nmos_lvt l=20n nfin=1
Ng3n3     g3b    b0     vss    vss  nmos_lvt l=20n nfin=1
* g4 = not b2
Ng4p      g4     b2     vdd    vdd  pmos_lvt l=20n nfin=1
Ng4n      g4     b2     vss    vss  nmos_lvt l=20n nfin=1
* g5 = not (b2 and (b1 or b0))
Ng5p1     g5     b2     vdd    vdd  pmos_lvt l=20n nfin=1
Ng5p2     g5a    b1     vdd    vdd  pmos_lvt l=20n nfin=1
Ng5p3     g5     b0     g5a    vdd  pmos_lvt l=20n nfin=1
Ng5n1     g5     b2     g5b    vss  nmos_lvt l=20n nfin=1
Ng5n2     g5b    b1     vss    vss  nmos_lvt l=20n nfin=1
Ng5n3     g5b    b0     vss    vss  nmos_lvt l=20n nfin=1
* g6 = not (b2 and b1)
Ng6p1     g6     b2     vdd    vdd  pmos_lvt l=20n nfin=1
Ng6p2     g6     b1     vdd    vdd  pmos_lvt l=20n nfin=1
Ng6n1     g6     b2     g6a    vss  nmos_lvt l=20n nfin=1
Ng6n2     g6a    b1     vss    vss  nmos_lvt l=20n nfin=1
* g7 = not (b2 and b1 and b0)
Ng7p1     g7     b2     vdd    vdd  pmos_lvt l=20n nfin=1
Ng7p2     g7     b1     vdd    vdd  pmos_lvt l=20n nfin=1
Ng7p3     g7     b0     vdd    vdd  pmos_lvt l=20n nfin=1
Ng7n1     g7     b2     g7a    vss  nmos_lvt l=20n nfin=1
Ng7n2     g7a    b1     g7b    vss  nmos_lvt l=20n nfin=1
Ng7n3     g7b    b0     vss    vss  nmos_lvt l=20n nfin=1
Cwg1a     g1a    vss {wire_cap}
Cwg1b     g1b    vss {wire_cap}
Cwg1      g1     vss {wire_cap}
Cwg2a     g2a    vss {wire_cap}
Cwg2      g2     vss {wire_cap}
Cwg3a     g3a    vss {wire_cap}
Cwg3b     g3b    vss {wire_cap}
Cwg3      g3     vss {wire_cap}
Cwg4      g4     vss {wire_cap}
Cwg5a     g5a    vss {wire_cap}
Cwg5b     g5b    vss {wire_cap}
Cwg5      g5     vss {wire_cap}
Cwg6a     g6a    vss {wire_cap}
Cwg6      g6     vss {wire_cap}
Cwg7a     g7a    vss {wire_cap}
Cwg7b     g7b    vss {wire_cap}
Cwg7      g7     vss {wire_cap}

* ------------------------------------------------------------------------------
* Ring
* ------------------------------------------------------------------------------

* Stage k drives rk from the previous node. When disabled the starve
* devices are off and the reset devices hold r1 r2 r4 high and r3 r5
* low, so exactly one edge is in flight at start. It leaves from r2 and
* reaches r1 rising, the divider's first counted edge, after ten stage
* delays, so the restart delay holds no fraction of a period that
* changes with N. The stopped ring leaves the divider clock high. Every
* node carries one nmos and one pmos reset device, one of them always
* off, to keep the stage loads equal.

* stage 1
N1spa     r1p    vbp    r1pm   vdd  pmos_lvt l=20n nfin=64     $ two gates in series for flicker
N1spb     r1pm   vbp    vdd    vdd  pmos_lvt l=20n nfin=64
N1ip      r1     r5     r1p    vdd  pmos_lvt l=20n nfin=40     $ fixed load under a quarter of the node
N1in      r1     r5     r1n    vss  nmos_lvt l=20n nfin=40     $ equal fins, mirrors set equal rise and fall
N1sna     r1n    vbn    r1nm   vss  nmos_lvt l=20n nfin=64     $ two gates in series for flicker
N1snb     r1nm   vbn    vss    vss  nmos_lvt l=20n nfin=64
N1rn      r1     vss    vss    vss  nmos_lvt l=20n nfin=1      $ always off, equal load
N1rp      r1     en     vdd    vdd  pmos_lvt l=20n nfin=1      $ reset high, first counted edge a period on
C1b1      r1     r1c1   {8.3f*cap_scale}                       $ step 7
N1b1      r1c1   g1     vss    vss  nmos_lvt l=20n nfin=6      $ RC a tenth of the stage delay in its band
N1p1      r1c1   g1     r1     vdd  pmos_lvt l=20n nfin=1      $ shorts it while off, so it holds no charge
C1b2      r1     r1c2   {6.6f*cap_scale}                       $ step 6
N1b2      r1c2   g2     vss    vss  nmos_lvt l=20n nfin=6
N1p2      r1c2   g2     r1     vdd  pmos_lvt l=20n nfin=1
C1b3      r1     r1c3   {5.3f*cap_scale}                       $ step 5
N1b3      r1c3   g3     vss    vss  nmos_lvt l=20n nfin=6
N1p3      r1c3   g3     r1     vdd  pmos_lvt l=20n nfin=1
C1b4      r1     r1c4   {4.2f*cap_scale}                       $ step 4
N1b4      r1c4   g4     vss    vss  nmos_lvt l=20n nfin=6
N1p4      r1c4   g4     r1     vdd  pmos_lvt l=20n nfin=1
C1b5      r1     r1c5   {3.3f*cap_scale}                       $ step 3
N1b5      r1c5   g5     vss    vss  nmos_lvt l=20n nfin=6
N1p5      r1c5   g5     r1     vdd  pmos_lvt l=20n nfin=1
C1b6      r1     r1c6   {2.6f*cap_scale}                       $ step 2
N1b6      r1c6   g6     vss    vss  nmos_lvt l=20n nfin=6
N1p6      r1c6   g6     r1     vdd  pmos_lvt l=20n nfin=1
C1b7      r1     r1c7   {2.1f*cap_scale}                       $ step 1
N1b7      r1c7   g7     vss    vss  nmos_lvt l=20n nfin=6
N1p7      r1c7   g7     r1     vdd  pmos_lvt l=20n nfin=1
N1tn      tap    r1     vss    vss  nmos_lvt l=20n nfin=1      $ tap, the same on every stage
N1tp      tap    r1     vdd    vdd  pmos_lvt l=20n nfin=1
Cwr1      r1     vss {wire_cap}
Cwr1p     r1p    vss {wire_cap}
Cwr1n     r1n    vss {wire_cap}
Cwr1pm    r1pm   vss {wire_cap}
Cwr1nm    r1nm   vss {wire_cap}
Cwr1c1    r1c1   vss {wire_cap}
Cwr1c2    r1c2   vss {wire_cap}
Cwr1c3    r1c3   vss {wire_cap}
Cwr1c4    r1c4   vss {wire_cap}
Cwr1c5    r1c5   vss {wire_cap}
Cwr1c6    r1c6   vss {wire_cap}
Cwr1c7    r1c7   vss {wire_cap}

* stage 2
N2spa     r2p    vbp    r2pm   vdd  pmos_lvt l=20n nfin=64
N2spb     r2pm   vbp    vdd    vdd  pmos_lvt l=20n nfin=64
N2ip      r2     r1     r2p    vdd  pmos_lvt l=20n nfin=40
N2in      r2     r1     r2n    vss  nmos_lvt l=20n nfin=40
N2sna     r2n    vbn    r2nm   vss  nmos_lvt l=20n nfin=64
N2snb     r2nm   vbn    vss    vss  nmos_lvt l=20n nfin=64
N2rn      r2     vss    vss    vss  nmos_lvt l=20n nfin=1      $ always off, equal load
N2rp      r2     en     vdd    vdd  pmos_lvt l=20n nfin=1      $ reset high
C2b1      r2     r2c1   {8.3f*cap_scale}
N2b1      r2c1   g1     vss    vss  nmos_lvt l=20n nfin=6
N2p1      r2c1   g1     r2     vdd  pmos_lvt l=20n nfin=1
C2b2      r2     r2c2   {6.6f*cap_scale}
N2b2      r2c2   g2     vss    vss  nmos_lvt l=20n nfin=6
N2p2      r2c2   g2     r2     vdd  pmos_lvt l=20n nfin=1
C2b3      r2     r2c3   {5.3f*cap_scale}
N2b3      r2c3   g3     vss    vss  nmos_lvt l=20n nfin=6
N2p3      r2c3   g3     r2     vdd  pmos_lvt l=20n nfin=1
C2b4      r2     r2c4   {4.2f*cap_scale}
N2b4      r2c4   g4     vss    vss  nmos_lvt l=20n nfin=6
N2p4      r2c4   g4     r2     vdd  pmos_lvt l=20n nfin=1
C2b5      r2     r2c5   {3.3f*cap_scale}
N2b5      r2c5   g5     vss    vss  nmos_lvt l=20n nfin=6
N2p5      r2c5   g5     r2     vdd  pmos_lvt l=20n nfin=1
C2b6      r2     r2c6   {2.6f*cap_scale}
N2b6      r2c6   g6     vss    vss  nmos_lvt l=20n nfin=6
N2p6      r2c6   g6     r2     vdd  pmos_lvt l=20n nfin=1
C2b7      r2     r2c7   {2.1f*cap_scale}
N2b7      r2c7   g7     vss    vss  nmos_lvt l=20n nfin=6
N2p7      r2c7   g7     r2     vdd  pmos_lvt l=20n nfin=1
N2tn      t2     r2     vss    vss  nmos_lvt l=20n nfin=1
N2tp      t2     r2     vdd    vdd  pmos_lvt l=20n nfin=1
N2dn      t2x    t2     vss    vss  nmos_lvt l=20n nfin=2      $ dummy of the obuf input
N2dp      t2x    t2     vdd    vdd  pmos_lvt l=20n nfin=3
Cwr2      r2     vss {wire_cap}
Cwr2p     r2p    vss {wire_cap}
Cwr2n     r2n    vss {wire_cap}
Cwr2pm    r2pm   vss {wire_cap}
Cwr2nm    r2nm   vss {wire_cap}
Cwr2c1    r2c1   vss {wire_cap}
Cwr2c2    r2c2   vss {wire_cap}
Cwr2c3    r2c3   vss {wire_cap}
Cwr2c4    r2c4   vss {wire_cap}
Cwr2c5    r2c5   vss {wire_cap}
Cwr2c6    r2c6   vss {wire_cap}
Cwr2c7    r2c7   vss {wire_cap}
Cwt2      t2     vss {wire_cap}
Cwt2x     t2x    vss {wire_cap}

* stage 3
N3spa     r3p    vbp    r3pm   vdd  pmos_lvt l=20n nfin=64
N3spb     r3pm   vbp    vdd    vdd  pmos_lvt l=20n nfin=64
N3ip      r3     r2     r3p    vdd  pmos_lvt l=20n nfin=40
N3in      r3     r2     r3n    vss  nmos_lvt l=20n nfin=40
N3sna     r3n    vbn    r3nm   vss  nmos_lvt l=20n nfin=64
N3snb     r3nm   vbn    vss    vss  nmos_lvt l=20n nfin=64
N3rn      r3     enb    vss    vss  nmos_lvt l=20n nfin=1
N3rp      r3     vdd    vdd    vdd  pmos_lvt l=20n nfin=1
C3b1      r3     r3c1   {8.3f*cap_scale}
N3b1      r3c1   g1     vss    vss  nmos_lvt l=20n nfin=6
N3p1      r3c1   g1     r3     vdd  pmos_lvt l=20n nfin=1
C3b2      r3     r3c2   {6.6f*cap_scale}
N3b2      r3c2   g2     vss    vss  nmos_lvt l=20n nfin=6
N3p2      r3c2   g2     r3     vdd  pmos_lvt l=20n nfin=1
C3b3      r3     r3c3   {5.3f*cap_scale}
N3b3      r3c3   g3     vss    vss  nmos_lvt l=20n nfin=6
N3p3      r3c3   g3     r3     vdd  pmos_lvt l=20n nfin=1
C3b4      r3     r3c4   {4.2f*cap_scale}
N3b4      r3c4   g4     vss    vss  nmos_lvt l=20n nfin=6
N3p4      r3c4   g4     r3     vdd  pmos_lvt l=20n nfin=1
C3b5      r3     r3c5   {3.3f*cap_scale}
N3b5      r3c5   g5     vss    vss  nmos_lvt l=20n nfin=6
N3p5      r3c5   g5     r3     vdd  pmos_lvt l=20n nfin=1
C3b6      r3     r3c6   {2.6f*cap_scale}
N3b6      r3c6   g6     vss    vss  nmos_lvt l=20n nfin=6
N3p6      r3c6   g6     r3     vdd  pmos_lvt l=20n nfin=1
C3b7      r3     r3c7   {2.1f*cap_scale}
N3b7      r3c7   g7     vss    vss  nmos_lvt l=20n nfin=6
N3p7      r3c7   g7     r3     vdd  pmos_lvt l=20n nfin=1
N3tn      t3     r3     vss    vss  nmos_lvt l=20n nfin=1
N3tp      t3     r3     vdd    vdd  pmos_lvt l=20n nfin=1
N3dn      t3x    t3     vss    vss  nmos_lvt l=20n nfin=2
N3dp      t3x    t3     vdd    vdd  pmos_lvt l=20n nfin=3
Cwr3      r3     vss {wire_cap}
Cwr3p     r3p    vss {wire_cap}
Cwr3n     r3n    vss {wire_cap}
Cwr3pm    r3pm   vss {wire_cap}
Cwr3nm    r3nm   vss {wire_cap}
Cwr3c1    r3c1   vss {wire_cap}
Cwr3c2    r3c2   vss {wire_cap}
Cwr3c3    r3c3   vss {wire_cap}
Cwr3c4    r3c4   vss {wire_cap}
Cwr3c5    r3c5   vss {wire_cap}
Cwr3c6    r3c6   vss {wire_cap}
Cwr3c7    r3c7   vss {wire_cap}
Cwt3      t3     vss {wire_cap}
Cwt3x     t3x    vss {wire_cap}

* stage 4
N4spa     r4p    vbp    r4pm   vdd  pmos_lvt l=20n nfin=64
N4spb     r4pm   vbp    vdd    vdd  pmos_lvt l=20n nfin=64
N4ip      r4     r3     r4p    vdd  pmos_lvt l=20n nfin=40
N4in      r4     r3     r4n    vss  nmos_lvt l=20n nfin=40
N4sna     r4n    vbn    r4nm   vss  nmos_lvt l=20n nfin=64
N4snb     r4nm   vbn    vss    vss  nmos_lvt l=20n nfin=64
N4rn      r4     vss    vss    vss  nmos_lvt l=20n nfin=1
N4rp      r4     en     vdd    vdd  pmos_lvt l=20n nfin=1
C4b1      r4     r4c1   {8.3f*cap_scale}
N4b1      r4c1   g1     vss    vss  nmos_lvt l=20n nfin=6
N4p1      r4c1   g1     r4     vdd  pmos_lvt l=20n nfin=1
C4b2      r4     r4c2   {6.6f*cap_scale}
N4b2      r4c2   g2     vss    vss  nmos_lvt l=20n nfin=6
N4p2      r4c2   g2     r4     vdd  pmos_lvt l=20n nfin=1
C4b3      r4     r4c3   {5.3f*cap_scale}
N4b3      r4c3   g3     vss    vss  nmos_lvt l=20n nfin=6
N4p3      r4c3   g3     r4     vdd  pmos_lvt l=20n nfin=1
C4b4      r4     r4c4   {4.2f*cap_scale}
N4b4      r4c4   g4     vss    vss  nmos_lvt l=20n nfin=6
N4p4      r4c4   g4     r4     vdd  pmos_lvt l=20n nfin=1
C4b5      r4     r4c5   {3.3f*cap_scale}
N4b5      r4c5   g5     vss    vss  nmos_lvt l=20n nfin=6
N4p5      r4c5   g5     r4     vdd  pmos_lvt l=20n nfin=1
C4b6      r4     r4c6   {2.6f*cap_scale}
N4b6      r4c6   g6     vss    vss  nmos_lvt l=20n nfin=6
N4p6      r4c6   g6     r4     vdd  pmos_lvt l=20n nfin=1
C4b7      r4     r4c7   {2.1f*cap_scale}
N4b7      r4c7   g7     vss    vss  nmos_lvt l=20n nfin=6
N4p7      r4c7   g7     r4     vdd  pmos_lvt l=20n nfin=1
N4tn      t4     r4     vss    vss  nmos_lvt l=20n nfin=1
N4tp      t4     r4     vdd    vdd  pmos_lvt l=20n nfin=1
N4dn      t4x    t4     vss    vss  nmos_lvt l=20n nfin=2
N4dp      t4x    t4     vdd    vdd  pmos_lvt l=20n nfin=3
Cwr4      r4     vss {wire_cap}
Cwr4p     r4p    vss {wire_cap}
Cwr4n     r4n    vss {wire_cap}
Cwr4pm    r4pm   vss {wire_cap}
Cwr4nm    r4nm   vss {wire_cap}
Cwr4c1    r4c1   vss {wire_cap}
Cwr4c2    r4c2   vss {wire_cap}
Cwr4c3    r4c3   vss {wire_cap}
Cwr4c4    r4c4   vss {wire_cap}
Cwr4c5    r4c5   vss {wire_cap}
Cwr4c6    r4c6   vss {wire_cap}
Cwr4c7    r4c7   vss {wire_cap}
Cwt4      t4     vss {wire_cap}
Cwt4x     t4x    vss {wire_cap}

* stage 5
N5spa     r5p    vbp    r5pm   vdd  pmos_lvt l=20n nfin=64
N5spb     r5pm   vbp    vdd    vdd  pmos_lvt l=20n nfin=64
N5ip      r5     r4     r5p    vdd  pmos_lvt l=20n nfin=40
N5in      r5     r4     r5n    vss  nmos_lvt l=20n nfin=40
N5sna     r5n    vbn    r5nm   vss  nmos_lvt l=20n nfin=64
N5snb     r5nm   vbn    vss    vss  nmos_lvt l=20n nfin=64
N5rn      r5     enb    vss    vss  nmos_lvt l=20n nfin=1
N5rp      r5     vdd    vdd    vdd  pmos_lvt l=20n nfin=1
C5b1      r5     r5c1   {8.3f*cap_scale}
N5b1      r5c1   g1     vss    vss  nmos_lvt l=20n nfin=6
N5p1      r5c1   g1     r5     vdd  pmos_lvt l=20n nfin=1
C5b2      r5     r5c2   {6.6f*cap_scale}
N5b2      r5c2   g2     vss    vss  nmos_lvt l=20n nfin=6
N5p2      r5c2   g2     r5     vdd  pmos_lvt l=20n nfin=1
C5b3      r5     r5c3   {5.3f*cap_scale}
N5b3      r5c3   g3     vss    vss  nmos_lvt l=20n nfin=6
N5p3      r5c3   g3     r5     vdd  pmos_lvt l=20n nfin=1
C5b4      r5     r5c4   {4.2f*cap_scale}
N5b4      r5c4   g4     vss    vss  nmos_lvt l=20n nfin=6
N5p4      r5c4   g4     r5     vdd  pmos_lvt l=20n nfin=1
C5b5      r5     r5c5   {3.3f*cap_scale}
N5b5      r5c5   g5     vss    vss  nmos_lvt l=20n nfin=6
N5p5      r5c5   g5     r5     vdd  pmos_lvt l=20n nfin=1
C5b6      r5     r5c6   {2.6f*cap_scale}
N5b6      r5c6   g6     vss    vss  nmos_lvt l=20n nfin=6
N5p6      r5c6   g6     r5     vdd  pmos_lvt l=20n nfin=1
C5b7      r5     r5c7   {2.1f*cap_scale}
N5b7      r5c7   g7     vss    vss  nmos_lvt l=20n nfin=6
N5p7      r5c7   g7     r5     vdd  pmos_lvt l=20n nfin=1
N5tn      t5     r5     vss    vss  nmos_lvt l=20n nfin=1
N5tp      t5     r5     vdd    vdd  pmos_lvt l=20n nfin=1
N5dn      t5x    t5     vss    vss  nmos_lvt l=20n nfin=2
N5dp      t5x    t5     vdd    vdd  pmos_lvt l=20n nfin=3
Cwr5      r5     vss {wire_cap}
Cwr5p     r5p    vss {wire_cap}
Cwr5n     r5n    vss {wire_cap}
Cwr5pm    r5pm   vss {wire_cap}
Cwr5nm    r5nm   vss {wire_cap}
Cwr5c1    r5c1   vss {wire_cap}
Cwr5c2    r5c2   vss {wire_cap}
Cwr5c3    r5c3   vss {wire_cap}
Cwr5c4    r5c4   vss {wire_cap}
Cwr5c5    r5c5   vss {wire_cap}
Cwr5c6    r5c6   vss {wire_cap}
Cwr5c7    r5c7   vss {wire_cap}
Cwt5      t5     vss {wire_cap}
Cwt5x     t5x    vss {wire_cap}

.ends vco
