ring phase response to small charge kicks
* ------------------------------------------------------------------------------
* ring_kicks.sp   ring phase shifts from small charge kicks
* ------------------------------------------------------------------------------

* Three copies of the ring share one transient, so that their time steps
* match and a phase difference between them comes from the kicks alone. Each
* copy has its own stiff control voltage, because a kick would reach the
* others through a shared vctrl, and an RC on vctrl turns each kick into a
* slow drift that outlasts the kick spacing. The second kicked copy takes
* twice the charge at phases between the first's, so that together they cover
* the cycle and show whether the response is still linear. The divider and
* the tile load are left off the buffer to save time, since they reach the
* ring only through the buffer's input stage.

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

* ------------------------------------------------------------------------------
* Reference ring, never kicked
* ------------------------------------------------------------------------------

Vtref     cref  0  {vctrl}
Xref      cref b0 b1 b2 en tapref vdd 0 vco
Xbref     tapref outref divref vdd 0 obuf
Clref     outref 0 {tile_load}
Cdref     divref 0 {div_load}
Cwtref    tapref 0 {wire_cap}
Cwdref    divref 0 {wire_cap}

* ------------------------------------------------------------------------------
* Ring kicked with q_kick
* ------------------------------------------------------------------------------

Vtone     cone  0  {vctrl}
Xone      cone b0 b1 b2 en tapone vdd 0 vco
Xbone     tapone outone divone vdd 0 obuf
Clone     outone 0 {tile_load}
Cdone     divone 0 {div_load}
Cwtone    tapone 0 {wire_cap}
Cwdone    divone 0 {wire_cap}

* The kick enters the first stage's output inside the ring subcircuit.
Ikone     0 xone.r1 pulse(0 {i_kick} {t_first} {t_edge} {t_edge} {t_flat} {t_interval})

* ------------------------------------------------------------------------------
* Ring kicked with twice q_kick
* ------------------------------------------------------------------------------

Vttwo     ctwo  0  {vctrl}
Xtwo      ctwo b0 b1 b2 en taptwo vdd 0 vco
Xbtwo     taptwo outtwo divtwo vdd 0 obuf
Cltwo     outtwo 0 {tile_load}
Cdtwo     divtwo 0 {div_load}
Cwttwo    taptwo 0 {wire_cap}
Cwdtwo    divtwo 0 {wire_cap}
Iktwo     0 xtwo.r1 pulse(0 {2*i_kick} {t_first + t_offset_two} {t_edge} {t_edge} {t_flat} {t_interval})

.tran {t_max} {t_stop} 0 {t_max}

.control
set wr_singlescale
set wr_vecnames
set numdgt=15
save v(xref.r1) v(xref.r2) v(xref.r3) v(xref.r4) v(xref.r5) v(xref.vbp) v(xref.vbn)
save v(xone.r1) v(xone.r2) v(xone.r3) v(xone.r4) v(xone.r5)
save v(xtwo.r1) v(xtwo.r2) v(xtwo.r3) v(xtwo.r4) v(xtwo.r5)
run
wrdata ring_kicks.txt v(xref.r1) v(xref.r2) v(xref.r3) v(xref.r4) v(xref.r5) v(xref.vbp) v(xref.vbn) v(xone.r1) v(xone.r2) v(xone.r3) v(xone.r4) v(xone.r5) v(xtwo.r1) v(xtwo.r2) v(xtwo.r3) v(xtwo.r4) v(xtwo.r5)
rusage
quit
.endc
.end
