shadrv_hv pdpeak: pd asserted at the motional current's peak of a 40 kHz burst
* ============================================================================
* pdpeak_hv.sp                 power-down in the middle of a vddh burst
* ============================================================================

.param fburst = 40e3
.param pd_at  = 11.25
.include $ROOT/benches/lib/closedloop_hv.spice

* supplies
Vhigh   vddh 0 {vddh}
Vsupply vdd  0 {vdd}
Vlogic  vddl 0 {vddl}

* en and pd as in the pdpeak bench of shadrv
Ven   en_in   0 pwl(0 0 {2.75 * period} 0 {2.75 * period + 2n} {vddl}
+                   {10.75 * period} {vddl} {10.75 * period + 2n} 0)
Vpd   pd_in   0 pwl(0 0 {pd_at * period} 0 {pd_at * period + 2n} {vddl})
Vtest test_in 0 0
Vlsn  listen_in 0 0
Vdmp  damped_in 0 0

* the current tolerance of the pdpeak bench of shadrv
.option abstol=1e-10

.save v(outp) v(outn) v(vddh)
.tran 10n {pd_at * period + 0.5m} 0 {period / 50}

.control
run
let outp = v(outp)
let outn = v(outn)
* meas reads the rail that the outputs swing to as vdd
let vdd  = v(vddh)
set wr_singlescale
set wr_vecnames
wrdata pdpeak.txt outp outn vdd
.endc
.end
