* ------------------------------------------------------------------------------
* restart.sp   retiming flops, detector release and restart sampler
* ------------------------------------------------------------------------------

* osc_en and div_rst leave pll_ctrl on a falling reference edge and are taken
* here on the next rising ref edge, the edge on which the logic released them
* before, so the routed logic's delay leaves the restart. The detector's rst is released by its own flop on the delayed
* reference, so that the detector arms after delayed edge k and first compares
* delayed edge k+1 with the first fb edge. Released on the raw edge it would
* arm while refd is still low and store UP for a whole period.

.subckt restart ref refd osc_en_in div_rst_in fb osc_en div_rst pfd_rst early
+ vdd vss

* ------------------------------------------------------------------------------
* Oscillator enable, retimed on ref
* ------------------------------------------------------------------------------

* Each flop is set or reset at once by its standby level, so the ring stops
* and the dividers and the detector are held without a clock, and the
* operating point, where a plain flop's latches can rest either way, finds
* them there. Only the start and the release wait for a clock edge.
Xenable_inv    vss vdd osc_en_in  enable_d  INVx1_ASAP7_75t_L     $ the flop gives QN, so D takes the complement
Xenable_flop   vss vdd ref enable_d vdd osc_en_in enable_q DFFASRHQNx1_ASAP7_75t_L $ set while osc_en_in is low
Xenable_buf    vss vdd enable_q   osc_en    BUFx4_ASAP7_75t_L     $ 81 fins of en, 3.0 fF in 4.3 ps at ss
Cwenable_d     enable_d vss {wire_cap}
Cwenable_q     enable_q vss {wire_cap}
Cwosc_en       osc_en   vss {wire_cap}

* ------------------------------------------------------------------------------
* Divider reset, retimed on the same ref edge
* ------------------------------------------------------------------------------

Xhold_inv      vss vdd div_rst_in hold_n    INVx1_ASAP7_75t_L     $ active-low set
Xreset_flop    vss vdd ref div_rst_in vdd hold_n reset_b DFFASRHQNx1_ASAP7_75t_L $ set while div_rst_in is high
Xreset_inv     vss vdd reset_b    div_rst   INVx1_ASAP7_75t_L     $ div2 and divm rst, 14 fins in 3.8 ps at ss
Cwhold_n       hold_n   vss {wire_cap}
Cwreset_b      reset_b  vss {wire_cap}
Cwdiv_rst      div_rst  vss {wire_cap}

* ------------------------------------------------------------------------------
* Detector release on the delayed reference
* ------------------------------------------------------------------------------

* refd edge k must find the new reset level at D, but it lags ref edge k by
* only 52 ps at the line's shortest code, less than the reset flop's clock to
* QN at ss. D and the reset therefore take the logic's level, which settles
* half a period before ref edge k, so the detector is held from that edge.
Xrelease_flop  vss vdd refd hold_n hold_n vdd pfd_rst DFFASRHQNx1_ASAP7_75t_L $ reset while div_rst_in is high
Cwpfd_rst      pfd_rst  vss {wire_cap}

* ------------------------------------------------------------------------------
* Sampler
* ------------------------------------------------------------------------------

* Clocked by fb with refd on D, the sampler reads half a reference period
* either way, set by refd's duty cycle and not by fb's pulse, which lasts
* four oscillator periods. After a release fb rests low, so its first
* rising edge is the first sample. Later fb edges sample again, and the
* logic reads the synchronised value at a fixed time after the release.
* The kit flop needs a rising D about 7 ps before its clock at ss, and
* takes a falling D a few picoseconds after it. refd is therefore inverted
* before D, so that the inverter's delay and the later sampling of a falling
* D cancel.
Xsample_dinv   vss vdd refd       sample_d    INVx1_ASAP7_75t_L   $ one input on refd, see above
Xsampler_flop  vss vdd fb sample_d late_b DFFHQNx1_ASAP7_75t_L    $ one input on fb, low while refd is low
Xsample_out    vss vdd late_b     early       INVx1_ASAP7_75t_L   $ early high when refd is still low
Cwsample_d     sample_d   vss {wire_cap}
Cwlate_b       late_b     vss {wire_cap}
Cwearly        early      vss {wire_cap}

.ends restart
