ring period before the kicks
* ------------------------------------------------------------------------------
* ring_period.sp   free-running ring period for the kick schedule
* ------------------------------------------------------------------------------

* One copy of the ring exactly as in the kick deck, run just long enough to
* give its period, from which the kick times are spread over the cycle.

.include noise_params.inc

* supply and band code through kit inverters
Vdd       vdd   0  {vdd}
Vb0       b0s   0  {vdd*(1 - (band - 2*floor(band/2)))}
Vb1       b1s   0  {vdd*(1 - (floor(band/2) - 2*floor(band/4)))}
Vb2       b2s   0  {vdd*(1 - floor(band/4))}
Ven       ens   0  pwl(0 {vdd} 50p {vdd} 70p 0)
Xb0       0 vdd b0s  b0  INVx2_ASAP7_75t_L
Xb1       0 vdd b1s  b1  INVx2_ASAP7_75t_L
Xb2       0 vdd b2s  b2  INVx2_ASAP7_75t_L
Xen       0 vdd ens  en  INVx2_ASAP7_75t_L

* ring and buffer
Vtref     cref  0  {vctrl}
Xref      cref b0 b1 b2 en tapref vdd 0 vco
Xbref     tapref outref divref vdd 0 obuf
Clref     outref 0 {tile_load}
Cdref     divref 0 {div_load}
Cwtref    tapref 0 {wire_cap}
Cwdref    divref 0 {wire_cap}

.tran {t_max} {t_stop} 0 {t_max}

.control
set wr_singlescale
set wr_vecnames
set numdgt=15
save v(xref.r1)
run
wrdata ring_period.txt v(xref.r1)
rusage
quit
.endc
.end
