shadrv burst: eight rising edges with en high, counted through 0.8 ms of ring-down
* ============================================================================
* burst.sp                     8-cycle burst with its logic
* ============================================================================

.param fburst = 300e3
.include $ROOT/benches/lib/closedloop.spice

* supplies
Vsupply vdd  0 {vdd}
Vlogic  vddl 0 {vddl}

* en rises in the low half before the third rising edge and falls in the low
* half after the tenth, so it is high at eight
Ven   en_in   0 pwl(0 0 {2.75 * period} 0 {2.75 * period + 2n} {vddl}
+                   {10.75 * period} {vddl} {10.75 * period + 2n} 0)
Vpd   pd_in   0 0
Vtest test_in 0 0

* drain junctions of every device on a pad: pull-up, pull-down and bleed of each leg
.save v(outp) v(outn) v(vdd)
+ @m.xdut.xhba.xmp.msky130_fd_pr__pfet_g5v0d10v5[ibd] @m.xdut.xhbb.xmp.msky130_fd_pr__pfet_g5v0d10v5[ibd]
+ @m.xdut.xhba.xmn.msky130_fd_pr__nfet_g5v0d10v5[ibd] @m.xdut.xhbb.xmn.msky130_fd_pr__nfet_g5v0d10v5[ibd]
+ @m.xdut.xhba.xmb.msky130_fd_pr__nfet_g5v0d10v5[ibd] @m.xdut.xhbb.xmb.msky130_fd_pr__nfet_g5v0d10v5[ibd]
.tran 10n {12 * period + 0.8m} 0 {period / 50}

.control
run
let outp = v(outp)
let outn = v(outn)
let vdd  = v(vdd)
let idiode = abs(@m.xdut.xhba.xmp.msky130_fd_pr__pfet_g5v0d10v5[ibd])
+ + abs(@m.xdut.xhbb.xmp.msky130_fd_pr__pfet_g5v0d10v5[ibd])
+ + abs(@m.xdut.xhba.xmn.msky130_fd_pr__nfet_g5v0d10v5[ibd])
+ + abs(@m.xdut.xhbb.xmn.msky130_fd_pr__nfet_g5v0d10v5[ibd])
+ + abs(@m.xdut.xhba.xmb.msky130_fd_pr__nfet_g5v0d10v5[ibd])
+ + abs(@m.xdut.xhbb.xmb.msky130_fd_pr__nfet_g5v0d10v5[ibd])
set wr_singlescale
set wr_vecnames
wrdata burst.txt outp outn vdd idiode
.endc
.end
