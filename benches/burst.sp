shadrv burst: eight rising edges with en high, counted through the ring-down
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
Vlsn  listen_in 0 0
Vdmp  damped_in 0 0

* The record runs on through the ring-down: 0.8 ms at 40 kHz, five decay
* times of the motional branch (2 Lm / Rm = 158 us); 0.15 ms at 300 kHz, fifty
* of its 2.81 us and past the 32-clock brake hold (107 us).
.param tail = {fburst < 100e3 ? 0.8m : 0.15m}

.save v(outp) v(outn) v(vdd)
.tran 10n {12 * period + tail} 0 {period / 50}

.control
run
let outp = v(outp)
let outn = v(outn)
let vdd  = v(vdd)
set wr_singlescale
set wr_vecnames
wrdata burst.txt outp outn vdd
.endc
.end
