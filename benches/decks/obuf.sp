obuf duty cycle and delay
* ------------------------------------------------------------------------------
* obuf.sp   duty cycle, delay and power of the output buffer
* ------------------------------------------------------------------------------

.param fclk   = 5g
.param tedge  = 30p

* supplies
Vbuf      vdd_buf   0  {vdd}
Vlog      vdd       0  {vdd}

* ring-like input, slow edges through a kit inverter
Vsrc      src   0  pulse(0 {vdd} 0 {tedge} {tedge} {0.5/fclk - tedge} {1/fclk})
Rsrc      src   drv  2k
Cdrv      drv   0  1f
Xdrv      0 vdd drv in INVx1_ASAP7_75t_L

Xbuf      in clk_out clk_div vdd_buf 0 obuf

* tile load, 20 fF of kit inputs and wire
Xl1       0 vdd clk_out l1 INVx4_ASAP7_75t_L
Xl2       0 vdd clk_out l2 INVx4_ASAP7_75t_L
Xl3       0 vdd clk_out l3 INVx4_ASAP7_75t_L
Cl        clk_out 0  14f

* divider stand-in
Xd        0 vdd clk_div d1 INVx2_ASAP7_75t_L
Cd        clk_div 0  1f

.options method=trap
.control
foreach f 2.5e9 5e9
  alterparam fclk = $f
  reset
  tran 1p 4n
  let vh = mean(v(vdd))/2
  meas tran ta when v(clk_out)=vh rise=2 td=1n
  meas tran tb when v(clk_out)=vh rise=4 td=1n
  meas tran tfall when v(clk_out)=vh fall=2 td=1n
  meas tran vavg avg v(clk_out) from=ta to=tb
  meas tran tin when v(in)=vh fall=2 td=1n
  meas tran tdiv when v(clk_div)=vh rise=2 td=1n
  meas tran ibuf avg i(Vbuf) from=ta to=tb
  let mhz = floor($f/1e6 + 0.5)
  let duty = 50*vavg/vh
  let delay = 1e12*(ta - tin)
  let pbuf = -2e3*ibuf*vh
  echo "duty_pct_$&mhz = $&duty"
  echo "delay_ps_$&mhz = $&delay"
  echo "obuf_mw_$&mhz = $&pbuf"
end
rusage all
.endc
.end
