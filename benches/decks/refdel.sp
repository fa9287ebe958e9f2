refdel bench: delay of one code, or code changes with an edge in flight
* ------------------------------------------------------------------------------
* refdel.sp   delay line at one code or switched in flight
* ------------------------------------------------------------------------------

* One line takes one rising and one falling reference edge from its kit
* inverter, and drives the detector's ref input, the clock of the
* detector's arming flop, the data input of the sampler, and wire. The bench
* runs it once at each code, with d0 to d4 tied to high or low, and twice
* more with the code lines on toggle or toggle_inverse, so that the code
* changes between 0 and 31 or between 15 and 16 while an edge travels in the
* line and while it rests at each level. The bench writes the code ties, the
* step and the stop time into refdel_settings.inc.
.include refdel_settings.inc

.param edge      = 20p
.param release   = 30p
.param rise_at   = 100p
.param fall_at   = 1.05n
.param ramp      = 20p

* code changes: rising edge in flight, high at rest, falling edge in flight, low at rest
.param switch_1  = {rise_at+60p}
.param switch_2  = {fall_at-150p}
.param switch_3  = {fall_at+60p}
.param switch_4  = {tstop-150p}

* ------------------------------------------------------------------------------
* Supplies, reference and codes
* ------------------------------------------------------------------------------

Vdd          vdd        0  {vdd}
Vdrive       vdd_drive  0  {vdd}

* The line's kit inverter inverts the source.
Vref_source  ref_drive  0  pwl(0 {vdd} {rise_at} {vdd} {rise_at+edge} 0
+                                {fall_at} 0 {fall_at+edge} {vdd})
Vhigh_source high_drive 0  0
Vlow_source  low_drive  0  {vdd}
Xhigh_driver 0 vdd_drive high_drive high INVx2_ASAP7_75t_L

* The detector is held in reset through the operating point, where its two
* latches would leave it undecided, and released before the first edge.
Vrst_source  rst_drive  0  pwl(0 0 {release} 0 {release+edge} {vdd})
Xrst_driver  0 vdd_drive rst_drive  rst  INVx2_ASAP7_75t_L
Xlow_driver  0 vdd_drive low_drive  low  INVx2_ASAP7_75t_L

* toggle rises at switch_1 and switch_3, falls at switch_2 and switch_4
Vtoggle_source toggle_drive 0 pwl(0 {vdd}
+   {switch_1} {vdd} {switch_1+ramp} 0 {switch_2} 0 {switch_2+ramp} {vdd}
+   {switch_3} {vdd} {switch_3+ramp} 0 {switch_4} 0 {switch_4+ramp} {vdd})
Vtoggle_inverse_source toggle_inverse_drive 0 pwl(0 0
+   {switch_1} 0 {switch_1+ramp} {vdd} {switch_2} {vdd} {switch_2+ramp} 0
+   {switch_3} 0 {switch_3+ramp} {vdd} {switch_4} {vdd} {switch_4+ramp} 0)
Xtoggle_driver         0 vdd_drive toggle_drive         toggle         INVx2_ASAP7_75t_L
Xtoggle_inverse_driver 0 vdd_drive toggle_inverse_drive toggle_inverse INVx2_ASAP7_75t_L

* ------------------------------------------------------------------------------
* One line with its driver and load
* ------------------------------------------------------------------------------

* The detector's fb input takes the reference from a driver of its own, so
* that the detector fires down first and resets on the delayed edge as near
* lock. The sampler is clocked by that fb.
.subckt point ref_drive d0 d1 d2 d3 d4 in out rst low vdd vdd_drive
Xdriver   0 vdd_drive ref_drive in    INVx2_ASAP7_75t_L
Xfb       0 vdd_drive ref_drive fb    INVx2_ASAP7_75t_L
Xline     in d0 d1 d2 d3 d4 out vdd 0 refdel
Xpfd      out fb rst up upb dn dnb vdd 0 pfd
Xarm      0 vdd out low arm_qn  DFFHQNx1_ASAP7_75t_L
Xsample   0 vdd fb out sample_qn DFFHQNx1_ASAP7_75t_L
Cw_in     in  0 {wire_cap}
Cw_out    out 0 {wire_cap}
Cw_fb     fb  0 {wire_cap}
.ends point

* ------------------------------------------------------------------------------
* Line under test
* ------------------------------------------------------------------------------

Xpoint    ref_drive d0 d1 d2 d3 d4 in out rst low vdd vdd_drive point

* The flops' latches leave the operating point undecided at ss and 0 C, so
* both flops start from q low. The line's nodes start where in low puts
* them, since the cells' gates left the operating point singular at ff,
* 0 C and code 15.
.nodeset v(xpoint.arm_qn)={vdd} v(xpoint.sample_qn)={vdd}
.nodeset v(xpoint.xline.x0)={vdd} v(xpoint.xline.x1)=0 v(xpoint.xline.x2)={vdd}
+ v(xpoint.xline.x3)=0 v(xpoint.xline.x4)={vdd} v(out)=0

.control
set wr_singlescale
set wr_vecnames
set numdgt=15
tran 1p $&tstop 0 $&tmax
wrdata refdel.txt v(in) v(out)
rusage
quit
.endc
.end
