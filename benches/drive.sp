shadrv drive: swing, edge and supply current under continuous 300 kHz drive
* ============================================================================
* drive.sp                     swing, edge and supply current
* ============================================================================

.param fburst = 300e3
.param start  = 2u
.include $ROOT/benches/lib/openloop.spice

.save v(outp) v(outn) v(vdd) i(vsupply)

* A diagonal's two gates are timed to tens of picoseconds. A longer step, or
* the default tolerance, misplaces them and shows rail excursions that the
* circuit does not make (0.75 V against 0.005 V at ff, 125 C, high poly).
.option reltol=1e-4
.tran 1n {start + 11.3 / fburst} 0 2n

.control
run
let outp = v(outp)
let outn = v(outn)
let vdd  = v(vdd)
let ivdd = -i(vsupply)
set wr_singlescale
set wr_vecnames
wrdata drive.txt outp outn vdd ivdd
.endc
.end
