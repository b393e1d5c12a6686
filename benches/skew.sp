shadrv skew: leg-to-leg skew and common mode on the second cycle
* ============================================================================
* skew.sp                      leg-to-leg skew and common mode
* ============================================================================

.param fburst = 300e3
.param start  = 2u
.include $ROOT/benches/lib/openloop.spice

.save v(outp) v(outn) v(vdd)
* The record ends a tenth of a period after the second cycle's falling edge.
.tran 1n {start + 1.6 / fburst} 0 {0.005 / fburst}

.control
run
let outp = v(outp)
let outn = v(outn)
let vdd  = v(vdd)
set wr_singlescale
set wr_vecnames
wrdata skew.txt outp outn vdd
.endc
.end
