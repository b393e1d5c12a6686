shadrv_hv burst: eight rising edges with en high, legs on vddh
* ============================================================================
* burst_hv.sp                  8-cycle burst of shadrv_hv with its logic
* ============================================================================

.param fburst = 300e3
.include $ROOT/benches/lib/closedloop_hv.spice

* supplies
Vhigh   vddh 0 {vddh}
Vsupply vdd  0 {vdd}
Vlogic  vddl 0 {vddl}

* en high at eight rising edges, as in the burst bench of shadrv
Ven   en_in   0 pwl(0 0 {2.75 * period} 0 {2.75 * period + 2n} {vddl}
+                   {10.75 * period} {vddl} {10.75 * period + 2n} 0)
Vpd   pd_in   0 0
Vtest test_in 0 0
Vlsn  listen_in 0 0
Vdmp  damped_in 0 0

* ring-down as in the burst bench of shadrv
.param tail = {fburst < 100e3 ? 0.8m : 0.15m}

.save v(outp) v(outn) v(vddh) v(vdd) v(xdut.vfl) i(vhigh)
.tran 10n {12 * period + tail} 0 {period / 50}

.control
run
let outp = v(outp)
let outn = v(outn)
* meas reads the rail that the outputs swing to as vdd
let vdd  = v(vddh)
let vfl  = v(xdut.vfl)
let ivddh = -i(vhigh)
set wr_singlescale
set wr_vecnames
wrdata burst.txt outp outn vdd vfl ivddh
.endc
.end
