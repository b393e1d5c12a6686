shadrv_hv drive: swing, edge, vddh current and rail excursions under continuous 300 kHz drive
* ============================================================================
* drive_hv.sp                  swing, edge and vddh current of shadrv_hv
* ============================================================================

.param fburst = 300e3
.param start  = 2u
.include $ROOT/benches/lib/openloop_hv.spice

.save v(outp) v(outn) v(vddh) i(vhigh)

* step and tolerance as in the drive bench of shadrv, which the diagonal's
* tens of picoseconds need
.option reltol=1e-4
.tran 1n {start + 11.3 / fburst} 0 2n

.control
run
let outp = v(outp)
let outn = v(outn)
* meas reads the rail that the outputs swing to as vdd, and its current as ivdd
let vdd  = v(vddh)
let ivdd = -i(vhigh)
set wr_singlescale
set wr_vecnames
wrdata drive.txt outp outn vdd ivdd
.endc
.end
