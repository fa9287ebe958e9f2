divider gate noise at mid transition
* ------------------------------------------------------------------------------
* divider_noise.sp   minimum gate noise at mid transition
* ------------------------------------------------------------------------------

* Most gates on the fb path are minimum pairs. A minimum inverter with a
* fanout of three is held at mid transition, its output at vdd/2, once
* pulling down and once pulling up. .noise gives the noise current into the
* held output and AC its capacitance. The default sparse solver is kept,
* because KLU breaks .noise. The operating point is written to op.raw for
* the reader's check of every node.

.include noise_params.inc

Vdd       vdd   0  {vdd}
Vhigh     high  0  {vdd}
Vlow      low   0  0

* falling edge, nmos on
Nfn       fall  high  0     0    nmos_lvt l=20n nfin=1     $ minimum pair of the counter
Nfp       fall  high  vdd   vdd  pmos_lvt l=20n nfin=1
Nfan1     fo1   fall  0     0    nmos_lvt l=20n nfin=1     $ fanout of three minimum gates
Nfap1     fo1   fall  vdd   vdd  pmos_lvt l=20n nfin=1
Nfan2     fo2   fall  0     0    nmos_lvt l=20n nfin=1
Nfap2     fo2   fall  vdd   vdd  pmos_lvt l=20n nfin=1
Nfan3     fo3   fall  0     0    nmos_lvt l=20n nfin=1
Nfap3     fo3   fall  vdd   vdd  pmos_lvt l=20n nfin=1
Cwfall    fall  0     {wire_cap}
Cwfo1     fo1   0     {wire_cap}
Cwfo2     fo2   0     {wire_cap}
Cwfo3     fo3   0     {wire_cap}
Vfall     fall  0     {vdd/2} ac 0

* rising edge, pmos on
Nrn       rise  low   0     0    nmos_lvt l=20n nfin=1
Nrp       rise  low   vdd   vdd  pmos_lvt l=20n nfin=1
Nran1     ro1   rise  0     0    nmos_lvt l=20n nfin=1
Nrap1     ro1   rise  vdd   vdd  pmos_lvt l=20n nfin=1
Nran2     ro2   rise  0     0    nmos_lvt l=20n nfin=1
Nrap2     ro2   rise  vdd   vdd  pmos_lvt l=20n nfin=1
Nran3     ro3   rise  0     0    nmos_lvt l=20n nfin=1
Nrap3     ro3   rise  vdd   vdd  pmos_lvt l=20n nfin=1
Cwrise    rise  0     {wire_cap}
Cwro1     ro1   0     {wire_cap}
Cwro2     ro2   0     {wire_cap}
Cwro3     ro3   0     {wire_cap}
Vrise     rise  0     {vdd/2} ac 0

* currents, 1 V per A
Bfall     sfall 0  V = i(Vfall)
Brise     srise 0  V = i(Vrise)

* The fanout gates sit at their full gain with inputs held at vdd/2, so
* their outputs start at mid-supply, as in device_noise.sp.
.nodeset v(fo1)={vdd/2} v(fo2)={vdd/2} v(fo3)={vdd/2} v(ro1)={vdd/2} v(ro2)={vdd/2} v(ro3)={vdd/2}

.options rshunt=1e12

.control
set filetype=ascii
op
write op.raw
let ifall = abs(i(vfall))
let irise = abs(i(vrise))
echo "current = $&ifall $&irise"
alter @vfall[acmag] = 1
alter @vrise[acmag] = 1
ac lin 1 1e6 1e6
let cfall = abs(imag(i(vfall)))/(2*pi*1e6)
let crise = abs(imag(i(vrise)))/(2*pi*1e6)
echo "capacitance = $&cfall $&crise"
destroy all
noise v(sfall) vfall dec 1 1e8 1e9
setplot previous
let nfall = onoise_spectrum[1]
echo "noise_fall = $&nfall"
destroy all
noise v(srise) vrise dec 1 1e8 1e9
setplot previous
let nrise = onoise_spectrum[1]
echo "noise_rise = $&nrise"
rusage
quit
.endc
.end
