* ------------------------------------------------------------------------------
* lfilt.sp   loop filter with held integrating capacitor
* ------------------------------------------------------------------------------

.subckt lfilt vctrl hold preset vmid nbias vdd vss

.param r_zero   = {9k*res_scale}
.param c_int    = {10p*cap_scale}
.param c_ripple = {0.5p*cap_scale}

* ------------------------------------------------------------------------------
* Passive network
* ------------------------------------------------------------------------------

Rzero   vctrl zero  {r_zero}
Cint    held  vss   {c_int}
Cripple vctrl vss   {c_ripple}

* ------------------------------------------------------------------------------
* Control inverters
* ------------------------------------------------------------------------------

Nholdn  holdb   hold   vss vss nmos_lvt l=20n nfin=2      $ hold is static during a run
Nholdp  holdb   hold   vdd vdd pmos_lvt l=20n nfin=2
Npresn  presetb preset vss vss nmos_lvt l=20n nfin=1
Npresp  presetb preset vdd vdd pmos_lvt l=20n nfin=1

* ------------------------------------------------------------------------------
* T-switch in series with the integrating capacitor
* ------------------------------------------------------------------------------

* Both halves are driven from the follower while open, so each sees almost no
* voltage and its gates are reverse biased.
Nt1n zero   holdb middle vss nmos_lvt l=20n nfin=40       $ each half under 4% of r_zero at ss
Nt1p zero   hold  middle vdd pmos_lvt l=20n nfin=40
Nt2n middle holdb held   vss nmos_lvt l=20n nfin=40
Nt2p middle hold  held   vdd pmos_lvt l=20n nfin=40

* ------------------------------------------------------------------------------
* Follower of the held voltage
* ------------------------------------------------------------------------------

* It stays on, so it already sits at the held voltage when hold rises and no
* step reaches vctrl or the middle node.
Nfon1 foa    held   fons vss nmos_lvt l=20n nfin=8        $ 22 mV at 3 sigma, 1 mV on c_int at release
Nfon2 follow follow fons vss nmos_lvt l=20n nfin=8
Nfont fons   nbias  fon1 vss nmos_lvt l=20n nfin=70       $ 2.5 uA, half a unit in two
Nfonu fon1   nbias  vss  vss nmos_lvt l=20n nfin=70
Nfola foa    foa    vdd  vdd pmos_lvt l=20n nfin=8
Nfolb follow foa    vdd  vdd pmos_lvt l=20n nfin=8
Nfop1 fob    held   fops vdd pmos_lvt l=20n nfin=8
Nfop2 follow follow fops vdd pmos_lvt l=20n nfin=8
Nfopt fops   fbt    fop1 vdd pmos_lvt l=20n nfin=20
Nfopu fop1   fbt    vdd  vdd pmos_lvt l=20n nfin=20
Nfoma fob    fob    vss  vss nmos_lvt l=20n nfin=8
Nfomb follow fob    vss  vss nmos_lvt l=20n nfin=8

* pmos tail bias
Nfbn1 fbt  nbias fbn vss nmos_lvt l=20n nfin=70
Nfbn2 fbn  nbias vss vss nmos_lvt l=20n nfin=70
Nfbp1 fbt  fbt   fbp vdd pmos_lvt l=20n nfin=20
Nfbp2 fbp  fbt   vdd vdd pmos_lvt l=20n nfin=20

* follower outputs, closed by hold
Nfvn follow hold  vctrl  vss nmos_lvt l=20n nfin=4        $ carries the c_ripple step only
Nfvp follow holdb vctrl  vdd pmos_lvt l=20n nfin=4
Nfmn follow hold  middle vss nmos_lvt l=20n nfin=4
Nfmp follow holdb middle vdd pmos_lvt l=20n nfin=4

* ------------------------------------------------------------------------------
* Preset switch
* ------------------------------------------------------------------------------

Nprn vmid preset  vctrl vss nmos_lvt l=20n nfin=32        $ under 5% of r_zero at every corner
Nprp vmid presetb vctrl vdd pmos_lvt l=20n nfin=32

* ------------------------------------------------------------------------------
* Wire load
* ------------------------------------------------------------------------------

Cw_zero    zero    vss {wire_cap}
Cw_held    held    vss {wire_cap}
Cw_middle  middle  vss {wire_cap}
Cw_holdb   holdb   vss {wire_cap}
Cw_presetb presetb vss {wire_cap}
Cw_follow  follow  vss {wire_cap}
Cw_foa     foa     vss {wire_cap}
Cw_fob     fob     vss {wire_cap}
Cw_fons    fons    vss {wire_cap}
Cw_fops    fops    vss {wire_cap}
Cw_fon1    fon1    vss {wire_cap}
Cw_fop1    fop1    vss {wire_cap}
Cw_fbt     fbt     vss {wire_cap}
Cw_fbn     fbn     vss {wire_cap}
Cw_fbp     fbp     vss {wire_cap}

.ends lfilt
