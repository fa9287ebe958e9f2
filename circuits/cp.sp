* ------------------------------------------------------------------------------
* cp.sp   steered charge pump with replica equaliser
* ------------------------------------------------------------------------------

.subckt cp up upb dn dnb icp0 icp1 icp2 en nbias out vdd vss

.param c_steer   = {1p*cap_scale}
.param c_replica = {1p*cap_scale}

* ------------------------------------------------------------------------------
* Enable and code
* ------------------------------------------------------------------------------

Nenbn enb en vss vss nmos_lvt l=20n nfin=1                $ static logic, minimum size
Nenbp enb en vdd vdd pmos_lvt l=20n nfin=1

Nsel1n1 sel1b en   sel1x vss nmos_lvt l=20n nfin=1
Nsel1n2 sel1x icp0 vss   vss nmos_lvt l=20n nfin=1
Nsel1p1 sel1b en   vdd   vdd pmos_lvt l=20n nfin=1
Nsel1p2 sel1b icp0 vdd   vdd pmos_lvt l=20n nfin=1
Nsel1in sel1  sel1b vss  vss nmos_lvt l=20n nfin=1
Nsel1ip sel1  sel1b vdd  vdd pmos_lvt l=20n nfin=1

Nsel2n1 sel2b en   sel2x vss nmos_lvt l=20n nfin=1
Nsel2n2 sel2x icp1 vss   vss nmos_lvt l=20n nfin=1
Nsel2p1 sel2b en   vdd   vdd pmos_lvt l=20n nfin=1
Nsel2p2 sel2b icp1 vdd   vdd pmos_lvt l=20n nfin=1
Nsel2in sel2  sel2b vss  vss nmos_lvt l=20n nfin=1
Nsel2ip sel2  sel2b vdd  vdd pmos_lvt l=20n nfin=1

Nsel3n1 sel3b en   sel3x vss nmos_lvt l=20n nfin=1
Nsel3n2 sel3x icp2 vss   vss nmos_lvt l=20n nfin=1
Nsel3p1 sel3b en   vdd   vdd pmos_lvt l=20n nfin=1
Nsel3p2 sel3b icp2 vdd   vdd pmos_lvt l=20n nfin=1
Nsel3in sel3  sel3b vss  vss nmos_lvt l=20n nfin=1
Nsel3ip sel3  sel3b vdd  vdd pmos_lvt l=20n nfin=1

Cw_enb   enb   vss {wire_cap}
Cw_sel1b sel1b vss {wire_cap}
Cw_sel1x sel1x vss {wire_cap}
Cw_sel1  sel1  vss {wire_cap}
Cw_sel2b sel2b vss {wire_cap}
Cw_sel2x sel2x vss {wire_cap}
Cw_sel2  sel2  vss {wire_cap}
Cw_sel3b sel3b vss {wire_cap}
Cw_sel3x sel3x vss {wire_cap}
Cw_sel3  sel3  vss {wire_cap}

* ------------------------------------------------------------------------------
* Source gate selection
* ------------------------------------------------------------------------------

* A deselected slice has its gate tied to the rail, so it carries no current
* and its switches move no charge.
Ngn0p nbias en    gn0 vss nmos_lvt l=20n nfin=2           $ static, passes 0.2 V
Ngn0z gn0   enb   vss vss nmos_lvt l=20n nfin=1           $ holds a deselected gate at the rail
Ngp0p vbp   enb   gp0 vdd pmos_lvt l=20n nfin=2
Ngp0z gp0   en    vdd vdd pmos_lvt l=20n nfin=1
Ngn1p nbias sel1  gn1 vss nmos_lvt l=20n nfin=2
Ngn1z gn1   sel1b vss vss nmos_lvt l=20n nfin=1
Ngp1p vbp   sel1b gp1 vdd pmos_lvt l=20n nfin=2
Ngp1z gp1   sel1  vdd vdd pmos_lvt l=20n nfin=1
Ngn2p nbias sel2  gn2 vss nmos_lvt l=20n nfin=2
Ngn2z gn2   sel2b vss vss nmos_lvt l=20n nfin=1
Ngp2p vbp   sel2b gp2 vdd pmos_lvt l=20n nfin=2
Ngp2z gp2   sel2  vdd vdd pmos_lvt l=20n nfin=1
Ngn3p nbias sel3  gn3 vss nmos_lvt l=20n nfin=2
Ngn3z gn3   sel3b vss vss nmos_lvt l=20n nfin=1
Ngp3p vbp   sel3b gp3 vdd pmos_lvt l=20n nfin=2
Ngp3z gp3   sel3  vdd vdd pmos_lvt l=20n nfin=1

Cw_gn0 gn0 vss {wire_cap}
Cw_gp0 gp0 vss {wire_cap}
Cw_gn1 gn1 vss {wire_cap}
Cw_gp1 gp1 vss {wire_cap}
Cw_gn2 gn2 vss {wire_cap}
Cw_gp2 gp2 vss {wire_cap}
Cw_gn3 gn3 vss {wire_cap}
Cw_gp3 gp3 vss {wire_cap}

* ------------------------------------------------------------------------------
* Source slices, weights 1 1 2 4
* ------------------------------------------------------------------------------

* sourcing
Nsp0a sp0a gp0 vdd  vdd pmos_lvt l=20n nfin=280           $ 5 uA unit: 3 sigma under 9% at code 0
Nsp0b sp0b gp0 sp0a vdd pmos_lvt l=20n nfin=280
Nsp0c sp0c gp0 sp0b vdd pmos_lvt l=20n nfin=280
Nsp0d pt0  gp0 sp0c vdd pmos_lvt l=20n nfin=280
Nsp1a sp1a gp1 vdd  vdd pmos_lvt l=20n nfin=280
Nsp1b sp1b gp1 sp1a vdd pmos_lvt l=20n nfin=280
Nsp1c sp1c gp1 sp1b vdd pmos_lvt l=20n nfin=280
Nsp1d pt1  gp1 sp1c vdd pmos_lvt l=20n nfin=280
Nsp2a sp2a gp2 vdd  vdd pmos_lvt l=20n nfin=560
Nsp2b sp2b gp2 sp2a vdd pmos_lvt l=20n nfin=560
Nsp2c sp2c gp2 sp2b vdd pmos_lvt l=20n nfin=560
Nsp2d pt2  gp2 sp2c vdd pmos_lvt l=20n nfin=560
Nsp3a sp3a gp3 vdd  vdd pmos_lvt l=20n nfin=1120
Nsp3b sp3b gp3 sp3a vdd pmos_lvt l=20n nfin=1120
Nsp3c sp3c gp3 sp3b vdd pmos_lvt l=20n nfin=1120
Nsp3d pt3  gp3 sp3c vdd pmos_lvt l=20n nfin=1120

* sinking
Nsn0a nt0  gn0 sn0a vss nmos_lvt l=20n nfin=300           $ the bias unit: 5 uA at nbias
Nsn0b sn0a gn0 sn0b vss nmos_lvt l=20n nfin=300
Nsn0c sn0b gn0 sn0c vss nmos_lvt l=20n nfin=300
Nsn0d sn0c gn0 vss  vss nmos_lvt l=20n nfin=300
Nsn1a nt1  gn1 sn1a vss nmos_lvt l=20n nfin=300
Nsn1b sn1a gn1 sn1b vss nmos_lvt l=20n nfin=300
Nsn1c sn1b gn1 sn1c vss nmos_lvt l=20n nfin=300
Nsn1d sn1c gn1 vss  vss nmos_lvt l=20n nfin=300
Nsn2a nt2  gn2 sn2a vss nmos_lvt l=20n nfin=600
Nsn2b sn2a gn2 sn2b vss nmos_lvt l=20n nfin=600
Nsn2c sn2b gn2 sn2c vss nmos_lvt l=20n nfin=600
Nsn2d sn2c gn2 vss  vss nmos_lvt l=20n nfin=600
Nsn3a nt3  gn3 sn3a vss nmos_lvt l=20n nfin=1200
Nsn3b sn3a gn3 sn3b vss nmos_lvt l=20n nfin=1200
Nsn3c sn3b gn3 sn3c vss nmos_lvt l=20n nfin=1200
Nsn3d sn3c gn3 vss  vss nmos_lvt l=20n nfin=1200

* A deselected slice hangs on its own off stack through an off code switch.
* Without the switch its leakage reached 5% of the 5 uA code at ss and 100 C.
Ncp0 sup enb   pt0 vdd pmos_lvt l=20n nfin=4              $ 4 fins a unit: leakage against drop
Ncp1 sup sel1b pt1 vdd pmos_lvt l=20n nfin=4
Ncp2 sup sel2b pt2 vdd pmos_lvt l=20n nfin=8
Ncp3 sup sel3b pt3 vdd pmos_lvt l=20n nfin=16
Ncn0 sdn en    nt0 vss nmos_lvt l=20n nfin=4
Ncn1 sdn sel1  nt1 vss nmos_lvt l=20n nfin=4
Ncn2 sdn sel2  nt2 vss nmos_lvt l=20n nfin=8
Ncn3 sdn sel3  nt3 vss nmos_lvt l=20n nfin=16

Cw_pt0  pt0  vss {wire_cap}
Cw_pt1  pt1  vss {wire_cap}
Cw_pt2  pt2  vss {wire_cap}
Cw_pt3  pt3  vss {wire_cap}
Cw_nt0  nt0  vss {wire_cap}
Cw_nt1  nt1  vss {wire_cap}
Cw_nt2  nt2  vss {wire_cap}
Cw_nt3  nt3  vss {wire_cap}
Cw_sp0a sp0a vss {wire_cap}
Cw_sp0b sp0b vss {wire_cap}
Cw_sp0c sp0c vss {wire_cap}
Cw_sp1a sp1a vss {wire_cap}
Cw_sp1b sp1b vss {wire_cap}
Cw_sp1c sp1c vss {wire_cap}
Cw_sp2a sp2a vss {wire_cap}
Cw_sp2b sp2b vss {wire_cap}
Cw_sp2c sp2c vss {wire_cap}
Cw_sp3a sp3a vss {wire_cap}
Cw_sp3b sp3b vss {wire_cap}
Cw_sp3c sp3c vss {wire_cap}
Cw_sn0a sn0a vss {wire_cap}
Cw_sn0b sn0b vss {wire_cap}
Cw_sn0c sn0c vss {wire_cap}
Cw_sn1a sn1a vss {wire_cap}
Cw_sn1b sn1b vss {wire_cap}
Cw_sn1c sn1c vss {wire_cap}
Cw_sn2a sn2a vss {wire_cap}
Cw_sn2b sn2b vss {wire_cap}
Cw_sn2c sn2c vss {wire_cap}
Cw_sn3a sn3a vss {wire_cap}
Cw_sn3b sn3b vss {wire_cap}
Cw_sn3c sn3c vss {wire_cap}

* ------------------------------------------------------------------------------
* Steering switches and drivers
* ------------------------------------------------------------------------------

* Idle current flows through the dummy switches into steer, which the buffer
* holds at out, so the switch nodes stay near out and the off switches see
* almost no drain-source voltage. Each switch is a transmission gate so that it
* conducts at both ends of the window. The gate edges kick sup and sdn, and the
* kick lands on out or on steer as the switches open, so it leaves net charge
* on out each cycle in proportion to the switch size: 16 fins gave 28 ps of
* static phase error at code 1, 4 fins give 2 to 11 ps over the corners.
Nswupp  out   gup1 sup vdd pmos_lvt l=20n nfin=4          $ gate charge sets it: 100 mV at 20 uA
Nswupn  out   gup2 sup vss nmos_lvt l=20n nfin=4
Nswudp  steer gup2 sup vdd pmos_lvt l=20n nfin=4
Nswudn  steer gup1 sup vss nmos_lvt l=20n nfin=4
Nswdnn  out   gdn1 sdn vss nmos_lvt l=20n nfin=4
Nswdnp  out   gdn2 sdn vdd pmos_lvt l=20n nfin=4
Nswddn  steer gdn2 sdn vss nmos_lvt l=20n nfin=4
Nswddp  steer gdn1 sdn vdd pmos_lvt l=20n nfin=4

* gup1 = nand(up, en)
Nup1n1 gup1 up  up1x vss nmos_lvt l=20n nfin=2            $ fanout 4 into 0.55 fF of switch gate
Nup1n2 up1x en  vss  vss nmos_lvt l=20n nfin=2
Nup1p1 gup1 up  vdd  vdd pmos_lvt l=20n nfin=1
Nup1p2 gup1 en  vdd  vdd pmos_lvt l=20n nfin=1

* gup2 = nor(upb, enb)
Nup2p1 up2x upb vdd  vdd pmos_lvt l=20n nfin=2
Nup2p2 gup2 enb up2x vdd pmos_lvt l=20n nfin=2
Nup2n1 gup2 upb vss  vss nmos_lvt l=20n nfin=1
Nup2n2 gup2 enb vss  vss nmos_lvt l=20n nfin=1

* gdn1 = nor(dnb, enb)
Ndn1p1 dn1x dnb vdd  vdd pmos_lvt l=20n nfin=2
Ndn1p2 gdn1 enb dn1x vdd pmos_lvt l=20n nfin=2
Ndn1n1 gdn1 dnb vss  vss nmos_lvt l=20n nfin=1
Ndn1n2 gdn1 enb vss  vss nmos_lvt l=20n nfin=1

* gdn2 = nand(dn, en)
Ndn2n1 gdn2 dn  dn2x vss nmos_lvt l=20n nfin=2
Ndn2n2 dn2x en  vss  vss nmos_lvt l=20n nfin=2
Ndn2p1 gdn2 dn  vdd  vdd pmos_lvt l=20n nfin=1
Ndn2p2 gdn2 en  vdd  vdd pmos_lvt l=20n nfin=1

Cw_sup  sup  vss {wire_cap}
Cw_sdn  sdn  vss {wire_cap}
Cw_gup1 gup1 vss {wire_cap}
Cw_gup2 gup2 vss {wire_cap}
Cw_gdn1 gdn1 vss {wire_cap}
Cw_gdn2 gdn2 vss {wire_cap}
Cw_up1x up1x vss {wire_cap}
Cw_up2x up2x vss {wire_cap}
Cw_dn1x dn1x vss {wire_cap}
Cw_dn2x dn2x vss {wire_cap}

* ------------------------------------------------------------------------------
* Replica and sourcing bias
* ------------------------------------------------------------------------------

* coarse bias, two units
Nbpa vbp  vbp nbp1 vdd pmos_lvt l=20n nfin=560            $ 10 uA diode, the equaliser trims it
Nbpb nbp1 vbp nbp2 vdd pmos_lvt l=20n nfin=560
Nbpc nbp2 vbp nbp3 vdd pmos_lvt l=20n nfin=560
Nbpd nbp3 vbp vdd  vdd pmos_lvt l=20n nfin=560
Nbna vbp  nbias nbn1 vss nmos_lvt l=20n nfin=600          $ two pump units
Nbnb nbn1 nbias nbn2 vss nmos_lvt l=20n nfin=600
Nbnc nbn2 nbias nbn3 vss nmos_lvt l=20n nfin=600
Nbnd nbn3 nbias vss  vss nmos_lvt l=20n nfin=600

* replica, eight units, switches on
Nrpa rpc vbp rp2 vdd pmos_lvt l=20n nfin=2240             $ eight units: its share of the spread is an eighth
Nrpb rp2 vbp rp3 vdd pmos_lvt l=20n nfin=2240
Nrpc rp3 vbp rp4 vdd pmos_lvt l=20n nfin=2240
Nrpd rp4 vbp vdd vdd pmos_lvt l=20n nfin=2240
Nrcp  rp1 vss rpc vdd pmos_lvt l=20n nfin=32              $ code switch at the slice density
Nrspp rep vss rp1 vdd pmos_lvt l=20n nfin=16              $ four steering gates: code 1 density
Nrspn rep vdd rp1 vss nmos_lvt l=20n nfin=16
Nrsnn rep vdd rn1 vss nmos_lvt l=20n nfin=16
Nrsnp rep vss rn1 vdd pmos_lvt l=20n nfin=16
Nrcn  rn1 vdd rnc vss nmos_lvt l=20n nfin=32
Nrna rnc nbias rn2 vss nmos_lvt l=20n nfin=2400
Nrnb rn2 nbias rn3 vss nmos_lvt l=20n nfin=2400
Nrnc rn3 nbias rn4 vss nmos_lvt l=20n nfin=2400
Nrnd rn4 nbias vss vss nmos_lvt l=20n nfin=2400
Crep rep vss {c_replica}

Cw_nbp1 nbp1 vss {wire_cap}
Cw_nbp2 nbp2 vss {wire_cap}
Cw_nbp3 nbp3 vss {wire_cap}
Cw_nbn1 nbn1 vss {wire_cap}
Cw_nbn2 nbn2 vss {wire_cap}
Cw_nbn3 nbn3 vss {wire_cap}
Cw_rp1  rp1  vss {wire_cap}
Cw_rpc  rpc  vss {wire_cap}
Cw_rp2  rp2  vss {wire_cap}
Cw_rp3  rp3  vss {wire_cap}
Cw_rp4  rp4  vss {wire_cap}
Cw_rn1  rn1  vss {wire_cap}
Cw_rnc  rnc  vss {wire_cap}
Cw_rn2  rn2  vss {wire_cap}
Cw_rn3  rn3  vss {wire_cap}
Cw_rn4  rn4  vss {wire_cap}
Cw_rep  rep  vss {wire_cap}
Cw_vbp  vbp  vss {wire_cap}

* ------------------------------------------------------------------------------
* Amplifier tails
* ------------------------------------------------------------------------------

Ntbna vbt  nbias tb1 vss nmos_lvt l=20n nfin=70           $ 2.5 uA, half a unit in two
Ntbnb tb1  nbias vss vss nmos_lvt l=20n nfin=70
Ntbpa vbt  vbt   tb2 vdd pmos_lvt l=20n nfin=20           $ pmos tail reference
Ntbpb tb2  vbt   vdd vdd pmos_lvt l=20n nfin=20
Cw_vbt vbt vss {wire_cap}
Cw_tb1 tb1 vss {wire_cap}
Cw_tb2 tb2 vss {wire_cap}

* ------------------------------------------------------------------------------
* Equaliser: trims vbp until rep equals out
* ------------------------------------------------------------------------------

* The output current lands on the diode of the coarse bias, so the loop has
* one slow pole at rep and can trim the sources by half either way.
Neqn1 eqa   rep   eqns vss nmos_lvt l=20n nfin=8          $ 7.5 mV offset moves the current under 0.1%
Neqn2 vbp   out   eqns vss nmos_lvt l=20n nfin=8
Neqnt eqns  nbias eqn1 vss nmos_lvt l=20n nfin=140        $ 5 uA from nbias
Neqnu eqn1  nbias vss  vss nmos_lvt l=20n nfin=140
Neqla eqa   eqa   vdd  vdd pmos_lvt l=20n nfin=8          $ mirrors in weak inversion
Neqlb vbp   eqa   vdd  vdd pmos_lvt l=20n nfin=8
Neqp1 eqb   rep   eqps vdd pmos_lvt l=20n nfin=8
Neqp2 eqc   out   eqps vdd pmos_lvt l=20n nfin=8
Neqpt eqps  vbt   eqp1 vdd pmos_lvt l=20n nfin=40         $ 5 uA, twice the tail reference
Neqpu eqp1  vbt   vdd  vdd pmos_lvt l=20n nfin=40
Neqma eqb   eqb   vss  vss nmos_lvt l=20n nfin=8
Neqmb vbp   eqb   vss  vss nmos_lvt l=20n nfin=8
Neqmc eqc   eqc   vss  vss nmos_lvt l=20n nfin=8          $ folded: vbp sits above the pmos tail at low out
Neqmd eqd   eqc   vss  vss nmos_lvt l=20n nfin=8
Neqle eqd   eqd   vdd  vdd pmos_lvt l=20n nfin=8
Neqlf vbp   eqd   vdd  vdd pmos_lvt l=20n nfin=8
Cw_eqa  eqa  vss {wire_cap}
Cw_eqb  eqb  vss {wire_cap}
Cw_eqc  eqc  vss {wire_cap}
Cw_eqd  eqd  vss {wire_cap}
Cw_eqns eqns vss {wire_cap}
Cw_eqps eqps vss {wire_cap}
Cw_eqn1 eqn1 vss {wire_cap}
Cw_eqp1 eqp1 vss {wire_cap}

* ------------------------------------------------------------------------------
* Steering buffer: holds steer at out
* ------------------------------------------------------------------------------

* Its offset lands on out each cycle through the switch nodes' capacitance,
* up and down alike, so it weighs most at the lowest pump current. Input
* pairs and mirrors of 8 fins gave -22 ps of static phase error at ss, 0 C,
* 0.665 V and RC 1.2 with the pump's worst seeds, and 128 fins, a quarter of
* the offset, give -7 ps.
Nbfn1 bfa   out   bfns vss nmos_lvt l=20n nfin=128        $ offset onto out: 128 fins for a quarter of 8
Nbfn2 steer steer bfns vss nmos_lvt l=20n nfin=128
Nbfnt bfns  nbias bfn1 vss nmos_lvt l=20n nfin=140        $ 5 uA, covers the idle imbalance
Nbfnu bfn1  nbias vss  vss nmos_lvt l=20n nfin=140
Nbfla bfa   bfa   vdd  vdd pmos_lvt l=20n nfin=128
Nbflb steer bfa   vdd  vdd pmos_lvt l=20n nfin=128
Nbfp1 bfb   out   bfps vdd pmos_lvt l=20n nfin=128
Nbfp2 steer steer bfps vdd pmos_lvt l=20n nfin=128
Nbfpt bfps  vbt   bfp1 vdd pmos_lvt l=20n nfin=40         $ 5 uA
Nbfpu bfp1  vbt   vdd  vdd pmos_lvt l=20n nfin=40
Nbfma bfb   bfb   vss  vss nmos_lvt l=20n nfin=128
Nbfmb steer bfb   vss  vss nmos_lvt l=20n nfin=128
Csteer steer vss {c_steer}
Cw_bfa  bfa  vss {wire_cap}
Cw_bfb  bfb  vss {wire_cap}
Cw_bfns bfns vss {wire_cap}
Cw_bfps bfps vss {wire_cap}
Cw_bfn1 bfn1 vss {wire_cap}
Cw_bfp1 bfp1 vss {wire_cap}
Cw_steer steer vss {wire_cap}

.ends cp
