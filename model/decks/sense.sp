model sense: comparator thresholds and divider of the leg sense
* ============================================================================
* sense.sp                     sense thresholds for the model
* ============================================================================

.include $HEADER
.include $NETLIST
.include $ROOT/benches/lib/drv18.spice

.option reltol=1e-4

* ----------------------------------------------------------------------------
* Supplies and leg ramp
* ----------------------------------------------------------------------------
* 100 us up to vdd and back behind 10 kOhm, so a 0.1 us step reads the
* thresholds to 5 mV.
Vdd  vdd  0 {vdd}
Vddl vddl 0 {vddl}
Vleg drive 0 pwl(0 0 10u 0 110u {vdd} 120u {vdd} 220u 0 230u 0)
Rsrc drive out 10k

* ----------------------------------------------------------------------------
* Sense and the logic's input buffer
* ----------------------------------------------------------------------------
Xdut  out sense vdd vddl 0 sense
Xload sense load vddl 0 drv18

.save v(out) v(sense) v(vdd) v(vddl) i(vleg)
.tran 0.1u 230u 0 0.1u

.control
run
let out   = v(out)
let sense = v(sense)
let ileg  = -i(vleg)
let vdd   = v(vdd)
let vddl  = v(vddl)
set wr_singlescale
set wr_vecnames
wrdata sense.txt out sense ileg vdd vddl
quit
.endc
.end
