shadrv pdpeak: pd asserted at the motional current's peak of a 40 kHz burst
* ============================================================================
* pdpeak.sp                    power-down in the middle of a burst
* ============================================================================

.param fburst = 40e3
.param pd_at  = 11.25
.include $ROOT/benches/lib/closedloop.spice

* supplies
Vsupply vdd  0 {vdd}
Vlogic  vddl 0 {vddl}

* en as in the burst bench, high at eight rising edges. pd rises a quarter
* period into the eighth cycle, where the motional current peaks, and the
* record runs on 0.5 ms, over three decay times of the motional branch.
Ven   en_in   0 pwl(0 0 {2.75 * period} 0 {2.75 * period + 2n} {vddl}
+                   {10.75 * period} {vddl} {10.75 * period + 2n} 0)
Vpd   pd_in   0 pwl(0 0 {pd_at * period} 0 {pd_at * period + 2n} {vddl})
Vtest test_in 0 0
Vlsn  listen_in 0 0
Vdmp  damped_in 0 0

* After pd the bridge sits within millivolts of ground on its bleeds while the
* clock runs on. With the default 1 pA current tolerance the step collapsed at
* a clock edge there (tt and ff_cold), so the tolerance is 100 pA, far below
* any current that the figures depend on.
.option abstol=1e-10

.save v(outp) v(outn) v(vdd)
.tran 10n {pd_at * period + 0.5m} 0 {period / 50}

.control
run
let outp = v(outp)
let outn = v(outn)
let vdd  = v(vdd)
set wr_singlescale
set wr_vecnames
wrdata pdpeak.txt outp outn vdd
.endc
.end
