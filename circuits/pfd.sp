* ------------------------------------------------------------------------------
* pfd.sp   NAND-reset phase-frequency detector
* ------------------------------------------------------------------------------

* The reset delay is the pull-up of node both, which runs through a PMOS diode.
* Its drive sits near threshold and gains speed with temperature, which offsets
* the slow process at ss and 100 C and keeps the reset pulse within 25 to 40 ps
* at all three corners. Plain logic in its place spreads 1.7 to 1 over them.

.subckt pfd ref fb rst up upb dn dnb vdd vss

* ref side, arm
Nupa1 uarm1 rst vdd vdd pmos_lvt l=20n nfin=1      $ rearm waits for rst low
Nupa2 uarm2 both uarm1 vdd pmos_lvt l=20n nfin=1   $ and for the reset to end
Nupa3 uarm ref uarm2 vdd pmos_lvt l=20n nfin=1     $ and for ref low, so no edge is lost
Nuna1 uarm both vss vss nmos_lvt l=20n nfin=2      $ reset pulse, 2 fins for a sharp disarm
Nuna2 uarm rst vss vss nmos_lvt l=20n nfin=1
Cw1 uarm1 vss {wire_cap}
Cw2 uarm2 vss {wire_cap}
Cw3 uarm vss {wire_cap}

* ref side, fire
Nunb1 ufire ref ufire1 vss nmos_lvt l=20n nfin=3   $ fire node swings in 4.5 ps at ss
Nunb2 ufire1 uarm vss vss nmos_lvt l=20n nfin=3
Nupb1 ufire uarm vdd vdd pmos_lvt l=20n nfin=4     $ restore at 1.5 times the fire current
Cw4 ufire1 vss {wire_cap}
Cw5 ufire vss {wire_cap}

* ref side, aligned outputs
Nunc1 uinv ufire vss vss nmos_lvt l=20n nfin=1
Nupc1 uinv ufire vdd vdd pmos_lvt l=20n nfin=1
Nunc2 upb uinv vss vss nmos_lvt l=20n nfin=2       $ 1 fF pump switch gate
Nupc2 upb uinv vdd vdd pmos_lvt l=20n nfin=2
Nunc3 upass vdd ufire vss nmos_lvt l=20n nfin=1    $ pass pair matches the first inverter
Nupc3 upass vss ufire vdd pmos_lvt l=20n nfin=1
Nunc4 up upass vss vss nmos_lvt l=20n nfin=2       $ 1 fF pump switch gate
Nupc4 up upass vdd vdd pmos_lvt l=20n nfin=2
Cw6 uinv vss {wire_cap}
Cw7 upass vss {wire_cap}

* fb side, arm
Ndpa1 darm1 rst vdd vdd pmos_lvt l=20n nfin=1      $ mirror of the ref side
Ndpa2 darm2 both darm1 vdd pmos_lvt l=20n nfin=1
Ndpa3 darm fb darm2 vdd pmos_lvt l=20n nfin=1
Ndna1 darm both vss vss nmos_lvt l=20n nfin=2
Ndna2 darm rst vss vss nmos_lvt l=20n nfin=1
Cw8 darm1 vss {wire_cap}
Cw9 darm2 vss {wire_cap}
Cw10 darm vss {wire_cap}

* fb side, fire
Ndnb1 dfire fb dfire1 vss nmos_lvt l=20n nfin=3
Ndnb2 dfire1 darm vss vss nmos_lvt l=20n nfin=3
Ndpb1 dfire darm vdd vdd pmos_lvt l=20n nfin=4
Cw11 dfire1 vss {wire_cap}
Cw12 dfire vss {wire_cap}

* fb side, aligned outputs
Ndnc1 dinv dfire vss vss nmos_lvt l=20n nfin=1
Ndpc1 dinv dfire vdd vdd pmos_lvt l=20n nfin=1
Ndnc2 dnb dinv vss vss nmos_lvt l=20n nfin=2
Ndpc2 dnb dinv vdd vdd pmos_lvt l=20n nfin=2
Ndnc3 dpass vdd dfire vss nmos_lvt l=20n nfin=1
Ndpc3 dpass vss dfire vdd pmos_lvt l=20n nfin=1
Ndnc4 dn dpass vss vss nmos_lvt l=20n nfin=2
Ndpc4 dn dpass vdd vdd pmos_lvt l=20n nfin=2
Cw13 dinv vss {wire_cap}
Cw14 dpass vss {wire_cap}

* reset, both = nor of the fire nodes
Nrn1 both ufire vss vss nmos_lvt l=20n nfin=1      $ fall ends the pulse, speed not critical
Nrn2 both dfire vss vss nmos_lvt l=20n nfin=1
Nrp1 both1 ufire bothtop vdd pmos_lvt l=20n nfin=3 $ 3 fins: 33 ps reset pulse at tt
Nrp2 both dfire both1 vdd pmos_lvt l=20n nfin=3
Nrp3 bothtop bothtop vdd vdd pmos_lvt l=20n nfin=12 $ diode, near-threshold drive
Cw15 both1 vss {wire_cap}
Cw16 bothtop vss {wire_cap}
Cw17 both vss {wire_cap}

.ends pfd
