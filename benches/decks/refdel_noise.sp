refdel stage noise at mid transition
* ------------------------------------------------------------------------------
* refdel_noise.sp   delay line stage noise at mid transition
* ------------------------------------------------------------------------------

* Every stage of the line is held at mid transition, its output at vdd/2,
* once in the direction that an edge rising at in drives it and once in the
* direction of a falling edge, as divider_noise.sp holds a divider gate. Each stage drives
* its next stage's input. .noise gives the noise current into the held output
* and AC its capacitance, switched cells included. The include that the bench
* writes holds the sizes, the code, and the four switched stages copied from
* the drawn line. The default sparse solver is kept, because KLU breaks .noise.

.include noise_params.inc

Vdd       vdd   0  {vdd}
Vhigh     high  0  {vdd}
Vlow      low   0  0
Vb0       g0    0  {b0*vdd}
Vb1       g1    0  {b1*vdd}
Vb2       g2    0  {b2*vdd}
Vb3       g3    0  {b3*vdd}
Vb4       g4    0  {b4*vdd}

* ------------------------------------------------------------------------------
* One stage of each kind, held with its load
* ------------------------------------------------------------------------------

.subckt held_input in x vdd
Nn        x     in    0     0    nmos_lvt l=20n nfin={input_fins}
Np        x     in    vdd   vdd  pmos_lvt l=20n nfin={input_fins}
Nfn       fo    x     0     0    nmos_lvt l=20n nfin={drive_fins}   $ first switched stage
Nfp       fo    x     vdd   vdd  pmos_lvt l=20n nfin={drive_fins}
Cwx       x     0     {wire_cap}
Cwfo      fo    0     {wire_cap}
.ends held_input

* held_stage1 to held_stage4 are the drawn switched stages, in the include.

* The load stands for the detector's ref input and the two flops' inputs,
* 8 nmos and 6 pmos gate fins, and the wire.
.subckt held_output in x vdd
Nn        x     in    0     0    nmos_lvt l=20n nfin={output_fins}
Np        x     in    vdd   vdd  pmos_lvt l=20n nfin={output_fins}
Nfn       fo    x     0     0    nmos_lvt l=20n nfin=8
Nfp       fo    x     vdd   vdd  pmos_lvt l=20n nfin=6
Cwx       x     0     {wire_cap}
Cwfo      fo    0     {wire_cap}
.ends held_output

* An edge rising at in: x0 falls, x1 rises, x2 falls, x3 rises, x4 falls
* and out rises. Each stage drives its next stage's input.
Xs0       high  s0  vdd held_input
Xs1       low   s1  g0 g1 g2 g3 g4 vdd held_stage1
Xs2       high  s2  g0 g1 g2 g3 g4 vdd held_stage2
Xs3       low   s3  g0 g1 g2 g3 g4 vdd held_stage3
Xs4       high  s4  g0 g1 g2 g3 g4 vdd held_stage4
Xs5       low   s5  vdd held_output

* an edge falling at in
Xs6       low   s6  vdd held_input
Xs7       high  s7  g0 g1 g2 g3 g4 vdd held_stage1
Xs8       low   s8  g0 g1 g2 g3 g4 vdd held_stage2
Xs9       high  s9  g0 g1 g2 g3 g4 vdd held_stage3
Xs10      low   s10 g0 g1 g2 g3 g4 vdd held_stage4
Xs11      high  s11 vdd held_output

Vs0       s0   0 {vdd/2} ac 0
Vs1       s1   0 {vdd/2} ac 0
Vs2       s2   0 {vdd/2} ac 0
Vs3       s3   0 {vdd/2} ac 0
Vs4       s4   0 {vdd/2} ac 0
Vs5       s5   0 {vdd/2} ac 0
Vs6       s6   0 {vdd/2} ac 0
Vs7       s7   0 {vdd/2} ac 0
Vs8       s8   0 {vdd/2} ac 0
Vs9       s9   0 {vdd/2} ac 0
Vs10      s10  0 {vdd/2} ac 0
Vs11      s11  0 {vdd/2} ac 0

* currents, 1 V per A
Bs0       c0   0 V = i(Vs0)
Bs1       c1   0 V = i(Vs1)
Bs2       c2   0 V = i(Vs2)
Bs3       c3   0 V = i(Vs3)
Bs4       c4   0 V = i(Vs4)
Bs5       c5   0 V = i(Vs5)
Bs6       c6   0 V = i(Vs6)
Bs7       c7   0 V = i(Vs7)
Bs8       c8   0 V = i(Vs8)
Bs9       c9   0 V = i(Vs9)
Bs10      c10  0 V = i(Vs10)
Bs11      c11  0 V = i(Vs11)

* The next stages sit at full gain with inputs held at vdd/2.
.nodeset v(xs0.fo)={vdd/2} v(xs1.fo)={vdd/2} v(xs2.fo)={vdd/2} v(xs3.fo)={vdd/2} v(xs4.fo)={vdd/2} v(xs5.fo)={vdd/2}
+ v(xs6.fo)={vdd/2} v(xs7.fo)={vdd/2} v(xs8.fo)={vdd/2} v(xs9.fo)={vdd/2} v(xs10.fo)={vdd/2} v(xs11.fo)={vdd/2}

.options rshunt=1e12

.control
set filetype=ascii
op
write op.raw
let i0 = abs(i(vs0))
let i1 = abs(i(vs1))
let i2 = abs(i(vs2))
let i3 = abs(i(vs3))
let i4 = abs(i(vs4))
let i5 = abs(i(vs5))
let i6 = abs(i(vs6))
let i7 = abs(i(vs7))
let i8 = abs(i(vs8))
let i9 = abs(i(vs9))
let i10 = abs(i(vs10))
let i11 = abs(i(vs11))
echo "current = $&i0 $&i1 $&i2 $&i3 $&i4 $&i5 $&i6 $&i7 $&i8 $&i9 $&i10 $&i11"
alter @vs0[acmag] = 1
alter @vs1[acmag] = 1
alter @vs2[acmag] = 1
alter @vs3[acmag] = 1
alter @vs4[acmag] = 1
alter @vs5[acmag] = 1
alter @vs6[acmag] = 1
alter @vs7[acmag] = 1
alter @vs8[acmag] = 1
alter @vs9[acmag] = 1
alter @vs10[acmag] = 1
alter @vs11[acmag] = 1
ac lin 1 1e6 1e6
let k0 = abs(imag(i(vs0)))/(2*pi*1e6)
let k1 = abs(imag(i(vs1)))/(2*pi*1e6)
let k2 = abs(imag(i(vs2)))/(2*pi*1e6)
let k3 = abs(imag(i(vs3)))/(2*pi*1e6)
let k4 = abs(imag(i(vs4)))/(2*pi*1e6)
let k5 = abs(imag(i(vs5)))/(2*pi*1e6)
let k6 = abs(imag(i(vs6)))/(2*pi*1e6)
let k7 = abs(imag(i(vs7)))/(2*pi*1e6)
let k8 = abs(imag(i(vs8)))/(2*pi*1e6)
let k9 = abs(imag(i(vs9)))/(2*pi*1e6)
let k10 = abs(imag(i(vs10)))/(2*pi*1e6)
let k11 = abs(imag(i(vs11)))/(2*pi*1e6)
echo "capacitance = $&k0 $&k1 $&k2 $&k3 $&k4 $&k5 $&k6 $&k7 $&k8 $&k9 $&k10 $&k11"
destroy all
noise v(c0) vs0 dec 1 1e8 1e9
setplot previous
let n0 = onoise_spectrum[1]
echo "noise_0 = $&n0"
destroy all
noise v(c1) vs1 dec 1 1e8 1e9
setplot previous
let n1 = onoise_spectrum[1]
echo "noise_1 = $&n1"
destroy all
noise v(c2) vs2 dec 1 1e8 1e9
setplot previous
let n2 = onoise_spectrum[1]
echo "noise_2 = $&n2"
destroy all
noise v(c3) vs3 dec 1 1e8 1e9
setplot previous
let n3 = onoise_spectrum[1]
echo "noise_3 = $&n3"
destroy all
noise v(c4) vs4 dec 1 1e8 1e9
setplot previous
let n4 = onoise_spectrum[1]
echo "noise_4 = $&n4"
destroy all
noise v(c5) vs5 dec 1 1e8 1e9
setplot previous
let n5 = onoise_spectrum[1]
echo "noise_5 = $&n5"
destroy all
noise v(c6) vs6 dec 1 1e8 1e9
setplot previous
let n6 = onoise_spectrum[1]
echo "noise_6 = $&n6"
destroy all
noise v(c7) vs7 dec 1 1e8 1e9
setplot previous
let n7 = onoise_spectrum[1]
echo "noise_7 = $&n7"
destroy all
noise v(c8) vs8 dec 1 1e8 1e9
setplot previous
let n8 = onoise_spectrum[1]
echo "noise_8 = $&n8"
destroy all
noise v(c9) vs9 dec 1 1e8 1e9
setplot previous
let n9 = onoise_spectrum[1]
echo "noise_9 = $&n9"
destroy all
noise v(c10) vs10 dec 1 1e8 1e9
setplot previous
let n10 = onoise_spectrum[1]
echo "noise_10 = $&n10"
destroy all
noise v(c11) vs11 dec 1 1e8 1e9
setplot previous
let n11 = onoise_spectrum[1]
echo "noise_11 = $&n11"
rusage
quit
.endc
.end
