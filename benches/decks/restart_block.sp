restart block retiming, detector release and sampler
* ------------------------------------------------------------------------------
* restart_block.sp   restart block on its real loads
* ------------------------------------------------------------------------------

* restart_block.inc is written by the restart bench. It holds the kit
* drivers of ref, refd, fb, osc_en_in and div_rst_in, the copies of the gate
* loads on osc_en and div_rst, the run's times and options.
.include restart_block.inc

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

Vpll    vdd       0 {vdd}
Vdrive  vdd_drive 0 {vdd}
Vvctrl  vctrl_mid 0 {vctrl_mid}

* ------------------------------------------------------------------------------
* Block and the loads that are cheap as blocks
* ------------------------------------------------------------------------------

Xrestart ref refd osc_en_in div_rst_in fb osc_en div_rst pfd_rst early vdd 0 restart

* The detector is the real load on refd, fb and pfd_rst. The logic's first
* synchroniser flop, clocked by ref, is the load on early.
Xpfd     refd fb pfd_rst up upb dn dnb vdd 0                      pfd
Xsync    0 vdd ref early early_sync DFFHQNx1_ASAP7_75t_L

* ------------------------------------------------------------------------------
* Wire load
* ------------------------------------------------------------------------------

Cw_ref     ref     0 {wire_cap}
Cw_refd    refd    0 {wire_cap}
Cw_fb      fb      0 {wire_cap}
Cw_up      up      0 {wire_cap}
Cw_upb     upb     0 {wire_cap}
Cw_dn      dn      0 {wire_cap}
Cw_dnb     dnb     0 {wire_cap}
Cw_sync    early_sync 0 {wire_cap}

.control
set wr_singlescale
set wr_vecnames
set numdgt=15
save v(ref) v(refd) v(fb) v(osc_en) v(div_rst) v(pfd_rst) v(early)
tran 1p $&stop_time 0 $&max_step
wrdata restart_block.txt v(ref) v(refd) v(fb) v(osc_en) v(div_rst) v(pfd_rst) v(early)
rusage
quit
.endc

.end
