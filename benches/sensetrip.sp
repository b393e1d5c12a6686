sense trip: thresholds of the drawn sense comparator into the logic's input
* ============================================================================
* sensetrip.sp                 sense thresholds and hysteresis
* ============================================================================

.include $ROOT/benches/lib/drv18.spice

.param rsrc = 10k

* ----------------------------------------------------------------------------
* Supplies and leg drive
* ----------------------------------------------------------------------------
Vdd  vdd  0 {vdd}
Vddl vddl 0 {vddl}

* The leg ramps 400 us up to vdd and 400 us back behind the source
* resistance, slow against the divider's 1 MOhm and its wiring.
Vleg drive 0 pwl(0 0 40u 0 440u {vdd} 480u {vdd} 880u 0 900u 0)
Rsrc drive out {rsrc}

* ----------------------------------------------------------------------------
* Block and its next stage
* ----------------------------------------------------------------------------
Xdut out sense vdd vddl 0 sense

* the logic's input buffer, and the top level's wire estimate on outp
Xload sense load vddl 0 drv18
Cw_out out 0 150f

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
.control
save out sense vdd vddl

* The 0.5 us step limit holds the readout to about 0.1 % of vdd.
tran 0.1u 900u 0 0.5u

let vdd_level = v(vdd)[0]
let half      = v(vddl)[0] / 2
meas tran out_rise find v(out) when v(sense)=$&half rise=1
meas tran out_fall find v(out) when v(sense)=$&half fall=1

let th_rise_pct = 100 * out_rise / vdd_level
let th_fall_pct = 100 * out_fall / vdd_level
let hyst_pct    = th_rise_pct - th_fall_pct
print th_rise_pct th_fall_pct hyst_pct
.endc

.end
