ring stage noise at frozen points of the cycle
* ------------------------------------------------------------------------------
* device_noise.sp   stage noise currents at frozen cycle points
* ------------------------------------------------------------------------------

* Each ring node and both bias lines are held at their values at one instant
* of the running ring, so each stage's noise current flows into the source
* that holds its node. The bias lines are held so that the V-to-I noise, which
* is common to every stage, stays out of these runs. wsum adds the five
* currents weighted by each node's impulse sensitivity at that instant. The
* include holds 24 instants, selected by snap. The default sparse solver is
* kept, because KLU breaks .noise. Each instant's operating point is written
* to op_<instant>.raw, and the reader fails any node beyond the rails.

.include noise_params.inc

* supply and band code through kit inverters
Vdd       vdd   0  {vdd}
Vb0       b0s   0  {vdd*(1 - (band - 2*floor(band/2)))}
Vb1       b1s   0  {vdd*(1 - (floor(band/2) - 2*floor(band/4)))}
Vb2       b2s   0  {vdd*(1 - floor(band/4))}
Ven       ens   0  0
Xb0       0 vdd b0s  b0  INVx2_ASAP7_75t_L
Xb1       0 vdd b1s  b1  INVx2_ASAP7_75t_L
Xb2       0 vdd b2s  b2  INVx2_ASAP7_75t_L
Xen       0 vdd ens  en  INVx2_ASAP7_75t_L

* ring and buffer
Vtune     cvco  0  {vctrl} ac 0
Xvco      cvco b0 b1 b2 en tap vdd 0 vco
Xbuf      tap out div vdd 0 obuf
Cout      out   0  {tile_load}
Cdiv      div   0  {div_load}
Cwtap     tap   0  {wire_cap}

* held nodes
V1        xvco.r1   0  {r1_now} ac 0
V2        xvco.r2   0  {r2_now}
V3        xvco.r3   0  {r3_now}
V4        xvco.r4   0  {r4_now}
V5        xvco.r5   0  {r5_now}
Vbp       xvco.vbp  0  {vbp_now} ac 0
Vbn       xvco.vbn  0  {vbn_now} ac 0 90

* weighted sum of the stage currents
Bsum      wsum  0  V = {w1_now}*i(V1) + {w2_now}*i(V2) + {w3_now}*i(V3) + {w4_now}*i(V4) + {w5_now}*i(V5)

* Every operating point comes by source stepping alone, set by optran after
* each reset, which clears it. A direct Newton step from a start far from
* the answer, whether 0 V, mid-supply or the running ring's own values, can
* leave a tap, a dummy load or a device's internal node where the device
* currents are flat, at 1e4 to 1e21 V, and the relative tolerance accepts it
* there. Gmin stepping ended far off too. Each source step starts Newton at
* the last step's answer, and a 1 ns pseudo-transient backs the stepping up.

* analyses = 0 runs the operating points alone
.csparam analyses = {analyses}

.options rshunt=1e12

.control
set filetype=ascii
foreach s 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23
  alterparam snap = $s
  reset
  optran 0 0 1 1p 1n 0

  * operating point, every node
  op
  write op_{$s}.raw
  destroy all
  if analyses > 0

    * gain of wsum from vbp (real part) and vbn (imaginary part)
    alter @vbp[acmag] = 1
    alter @vbn[acmag] = 1
    ac lin 1 1e3 1e3
    let gp = real(v(wsum))
    let gn = imag(v(wsum))
    echo "gain_$s = $&gp $&gn"
    destroy all
    alter @vbp[acmag] = 0
    alter @vbn[acmag] = 0

    * noise of wsum at two frequencies, flicker of each stack device
    noise v(wsum) vtune dec 1 1e5 1e6 1
    setplot previous
    let n0 = onoise_spectrum[0]
    let n1 = onoise_spectrum[1]
    let f1spa = onoise_n.xvco.n1spa_1overf[0]
    let f1spb = onoise_n.xvco.n1spb_1overf[0]
    let f1ip = onoise_n.xvco.n1ip_1overf[0]
    let f1in = onoise_n.xvco.n1in_1overf[0]
    let f1sna = onoise_n.xvco.n1sna_1overf[0]
    let f1snb = onoise_n.xvco.n1snb_1overf[0]
    let f2spa = onoise_n.xvco.n2spa_1overf[0]
    let f2spb = onoise_n.xvco.n2spb_1overf[0]
    let f2ip = onoise_n.xvco.n2ip_1overf[0]
    let f2in = onoise_n.xvco.n2in_1overf[0]
    let f2sna = onoise_n.xvco.n2sna_1overf[0]
    let f2snb = onoise_n.xvco.n2snb_1overf[0]
    let f3spa = onoise_n.xvco.n3spa_1overf[0]
    let f3spb = onoise_n.xvco.n3spb_1overf[0]
    let f3ip = onoise_n.xvco.n3ip_1overf[0]
    let f3in = onoise_n.xvco.n3in_1overf[0]
    let f3sna = onoise_n.xvco.n3sna_1overf[0]
    let f3snb = onoise_n.xvco.n3snb_1overf[0]
    let f4spa = onoise_n.xvco.n4spa_1overf[0]
    let f4spb = onoise_n.xvco.n4spb_1overf[0]
    let f4ip = onoise_n.xvco.n4ip_1overf[0]
    let f4in = onoise_n.xvco.n4in_1overf[0]
    let f4sna = onoise_n.xvco.n4sna_1overf[0]
    let f4snb = onoise_n.xvco.n4snb_1overf[0]
    let f5spa = onoise_n.xvco.n5spa_1overf[0]
    let f5spb = onoise_n.xvco.n5spb_1overf[0]
    let f5ip = onoise_n.xvco.n5ip_1overf[0]
    let f5in = onoise_n.xvco.n5in_1overf[0]
    let f5sna = onoise_n.xvco.n5sna_1overf[0]
    let f5snb = onoise_n.xvco.n5snb_1overf[0]
    echo "noise_$s = $&n0 $&n1 $&f1spa $&f1spb $&f1ip $&f1in $&f1sna $&f1snb $&f2spa $&f2spb $&f2ip $&f2in $&f2sna $&f2snb $&f3spa $&f3spb $&f3ip $&f3in $&f3sna $&f3snb $&f4spa $&f4spb $&f4ip $&f4in $&f4sna $&f4snb $&f5spa $&f5spb $&f5ip $&f5in $&f5sna $&f5snb"
    destroy all
  end
end

* capacitance of the first stage's node at four instants
if analyses > 0
  foreach s 0 6 12 18
    alterparam snap = $s
    reset
    optran 0 0 1 1p 1n 0
    alter @v1[acmag] = 1
    ac lin 1 1e6 1e6
    let cap = abs(imag(i(v1)))/(2*pi*1e6)
    let index = $s/6
    echo "cap_$&index = $&cap"
    destroy all
    alter @v1[acmag] = 0
  end
end
rusage
quit
.endc
.end
