shadrv_hv skew: leg-to-leg skew and common mode on the second cycle
* ============================================================================
* skew_hv.sp                   leg-to-leg skew and common mode of shadrv_hv
* ============================================================================

.param fburst = 300e3
.param start  = 2u
.include $ROOT/benches/lib/openloop_hv.spice

.save v(outp) v(outn) v(vddh)
* The record ends a tenth of a period after the second cycle's falling edge.
.tran 1n {start + 1.6 / fburst} 0 {0.005 / fburst}

.control
run
let outp = v(outp)
let outn = v(outn)
* meas reads the rail that the outputs swing to as vdd
let vdd  = v(vddh)
set wr_singlescale
set wr_vecnames
wrdata skew.txt outp outn vdd
.endc
.end
