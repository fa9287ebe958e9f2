bias block bench
* ------------------------------------------------------------------------------
* bias.sp   start-up from a supply ramp and reference figures
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Supplies, ramped from zero in 1 us
* ------------------------------------------------------------------------------

* The bias has its own source with the same ramp, so its current is read alone.
Vdd   vdd   0 pwl(0 0 1u {vdd})
Vbias vbias 0 pwl(0 0 1u {vdd})
Ehalf half  0 vdd 0 0.5

Xbias nbias vmid vbias 0 bias

* ------------------------------------------------------------------------------
* Loads: pump idle at code 3 and the filter
* ------------------------------------------------------------------------------

Vlow  low  0 0
Vhigh high 0 pwl(0 0 1u {vdd})
Xdup   0 vdd high up   INVx2_ASAP7_75t_L
Xdupb  0 vdd low  upb  INVx2_ASAP7_75t_L
Xddn   0 vdd high dn   INVx2_ASAP7_75t_L
Xddnb  0 vdd low  dnb  INVx2_ASAP7_75t_L
Xden   0 vdd low  en   INVx1_ASAP7_75t_L
Xdc0   0 vdd low  icp0 INVx1_ASAP7_75t_L
Xdc1   0 vdd low  icp1 INVx1_ASAP7_75t_L
Xdc2   0 vdd high icp2 INVx1_ASAP7_75t_L
Xdhold 0 vdd high hold   INVx1_ASAP7_75t_L
Xdpre  0 vdd high preset INVx1_ASAP7_75t_L

Xcp    up upb dn dnb icp0 icp1 icp2 en nbias vctrl vdd 0 cp
Xfilt  vctrl hold preset vmid nbias vdd 0 lfilt

* ------------------------------------------------------------------------------
* Unit device at nbias, drain at vdd/2
* ------------------------------------------------------------------------------

Vunit half unit0 0
Nunit1 unit0 nbias unit1 0 nmos_lvt l=20n nfin=300
Nunit2 unit1 nbias unit2 0 nmos_lvt l=20n nfin=300
Nunit3 unit2 nbias unit3 0 nmos_lvt l=20n nfin=300
Nunit4 unit3 nbias 0     0 nmos_lvt l=20n nfin=300

.options method=trap rshunt=1e12

.control
tran 1n 2u 0 2n
let supply = v(vdd)[length(v(vdd)) - 1]

meas tran unit_final  avg i(Vunit) from=1.9u to=2u
let start_level = 0.9*unit_final
meas tran start_time  when i(Vunit)=$&start_level rise=1
meas tran nbias_v     avg v(nbias) from=1.9u to=2u
meas tran vmid_v      avg v(vmid)  from=1.9u to=2u
meas tran kick_v      avg v(xbias.kick) from=1.9u to=2u
meas tran bias_supply avg i(Vbias) from=1.9u to=2u

let unit_ua       = unit_final*1e6
let start_ns      = start_time*1e9
let vmid_error_mv = (vmid_v - supply/2)*1e3
let bias_uw       = -bias_supply*supply*1e6
print unit_ua start_ns nbias_v vmid_v vmid_error_mv kick_v bias_uw
rusage
quit
.endc

.end
