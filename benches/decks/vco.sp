vco and obuf tuning at one band
* ------------------------------------------------------------------------------
* vco.sp   tuning curve of one band through obuf
* ------------------------------------------------------------------------------

.param band   = 6
.param vsel   = 1

* supplies
Vvco      vdd_vco   0  {vdd}
Vbuf      vdd_buf   0  {vdd}
Vlog      vdd       0  {vdd}

* band code and enable through kit inverters
Vb0       b0s   0  {vdd*(1 - (band - 2*floor(band/2)))}
Vb1       b1s   0  {vdd*(1 - (floor(band/2) - 2*floor(band/4)))}
Vb2       b2s   0  {vdd*(1 - floor(band/4))}
Ven       ens   0  pwl(0 {vdd} 20p {vdd} 40p 0)
Xb0       0 vdd b0s b0 INVx1_ASAP7_75t_L
Xb1       0 vdd b1s b1 INVx1_ASAP7_75t_L
Xb2       0 vdd b2s b2 INVx1_ASAP7_75t_L
Xen       0 vdd ens en INVx1_ASAP7_75t_L

* control voltage through the filter impedance
Vc        vcs   0  {0.15 + vsel*(vdd/2 - 0.15)}
Rc        vcs   vctrl  1k
Cc        vctrl 0  1p

* oscillator and buffer
Xvco      vctrl b0 b1 b2 en tap vdd_vco 0 vco
Xbuf      tap clk_out clk_div vdd_buf 0 obuf

* tile load, 20 fF of kit inputs and wire
Xl1       0 vdd clk_out l1 INVx4_ASAP7_75t_L
Xl2       0 vdd clk_out l2 INVx4_ASAP7_75t_L
Xl3       0 vdd clk_out l3 INVx4_ASAP7_75t_L
Cl        clk_out 0  14f

* divider stand-in
Xd        0 vdd clk_div d1 INVx2_ASAP7_75t_L
Cd        clk_div 0  1f

* The ring is read 1.5 ns after enable, once settled, at the benches' 2 ps step.
.options method=trap
.control
foreach sel 0 1 2
  alterparam vsel = $sel
  reset
  tran 1p 4n 0 2p
  let vh = mean(v(vdd))/2
  meas tran ten when v(en)=vh rise=1
  meas tran tstart when v(clk_out)=vh rise=1
  meas tran ta when v(clk_out)=vh rise=1 td=1.5n
  meas tran tb when v(clk_out)=vh rise=5 td=1.5n
  meas tran vavg avg v(clk_out) from=ta to=tb
  meas tran vctl avg v(vctrl) from=ta to=tb
  meas tran ivco avg i(Vvco) from=ta to=tb
  meas tran ibuf avg i(Vbuf) from=ta to=tb
  let f = 4/(tb - ta)/1e9
  let duty = 50*vavg/vh
  let start = 1e12*(tstart - ten)
  let pvco = -2e3*ivco*vh
  let pbuf = -2e3*ibuf*vh
  let mv = floor(1000*vctl + 0.5)
  echo "freq_ghz_$&mv = $&f"
  echo "duty_pct_$&mv = $&duty"
  echo "start_ps_$&mv = $&start"
  echo "vco_mw_$&mv = $&pvco"
  echo "obuf_mw_$&mv = $&pbuf"
end
rusage all
.endc
.end
