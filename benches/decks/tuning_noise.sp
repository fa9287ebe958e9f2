ring frequency noise from the V-to-I converter
* ------------------------------------------------------------------------------
* tuning_noise.sp   frequency noise from the V-to-I bias lines
* ------------------------------------------------------------------------------

* The ring nodes are held at one instant of the cycle and the bias lines are
* free. fout is the ring frequency's change from vbp and vbn, with the
* sensitivities that the kicks and the frozen stages gave, so .noise of fout
* is the frequency noise in Hz and its AC gain from vctrl is the tuning gain
* that those sensitivities predict. The default sparse solver is kept,
* because KLU breaks .noise. The operating point is written to op.raw, and
* the reader fails any node beyond the rails.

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
Vtune     cvco  0  {vctrl} ac 1
Xvco      cvco b0 b1 b2 en tap vdd 0 vco
Xbuf      tap out div vdd 0 obuf
Cout      out   0  {tile_load}
Cdiv      div   0  {div_load}
Cwtap     tap   0  {wire_cap}

* held ring nodes
V1        xvco.r1   0  {r1_now}
V2        xvco.r2   0  {r2_now}
V3        xvco.r3   0  {r3_now}
V4        xvco.r4   0  {r4_now}
V5        xvco.r5   0  {r5_now}

* frequency change, Hz
Bfreq     fout  0  V = {dfdvbp}*v(xvco.vbp) + {dfdvbn}*v(xvco.vbn)

* analyses = 0 runs the operating point alone
.csparam analyses = {analyses}

.options rshunt=1e12

.control
set filetype=ascii
* source stepping alone, as in device_noise.sp
optran 0 0 1 1p 1n 0
op
write op.raw
destroy all
if analyses > 0
  ac lin 1 1e3 1e3
  let kvco = real(v(fout))
  echo "kvco_isf = $&kvco"
  destroy all
  noise v(fout) vtune dec 1 1e5 1e6
  setplot previous
  let n0 = onoise_spectrum[0]
  let n1 = onoise_spectrum[1]
  echo "frequency_noise = $&n0 $&n1"
end
rusage
quit
.endc
.end
