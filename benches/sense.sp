sense comparator thresholds, hysteresis and idle current
* ============================================================================
* sense.sp                     sense thresholds and idle current
* ============================================================================

.include $ROOT/benches/lib/drv18.spice

.param rsrc = 10k

* ----------------------------------------------------------------------------
* Supplies and leg drive
* ----------------------------------------------------------------------------

Vdd  vdd  0 {vdd}
Vddl vddl 0 {vddl}

* The leg is a slow ramp behind a source resistance, 400 us up to vdd and
* 400 us back, then held at 0 V for the idle current.
Vleg drive 0 pwl(0 0 40u 0 440u {vdd} 480u {vdd} 880u 0 960u 0)
Rsrc drive out {rsrc}

* ----------------------------------------------------------------------------
* Device and its load
* ----------------------------------------------------------------------------

Xdut out sense vdd vddl 0 sense

* the logic's input buffer
Xload sense load vddl 0 drv18

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------

.control
save out sense vdd vddl i(Vdd) i(Vleg)

* The 0.5 us step limit holds the threshold readout to about 0.1 % of vdd.
tran 0.1u 960u 0 0.5u

let vdd_level = v(vdd)[0]
let half      = v(vddl)[0] / 2
meas tran out_rise  find v(out) when v(sense)=$&half rise=1
meas tran out_fall  find v(out) when v(sense)=$&half fall=1
meas tran leg_top   avg v(out)  from=460u to=480u
meas tran leg_amps  avg i(Vleg) from=460u to=480u
meas tran idle_amps avg i(Vdd)  from=920u to=960u

let th_rise_pct  = 100 * out_rise / vdd_level
let th_fall_pct  = 100 * out_fall / vdd_level
let hyst_pct     = th_rise_pct - th_fall_pct
let idle_na      = -1e9 * idle_amps
let divider_mohm = -1e-6 * leg_top / leg_amps

print th_rise_pct th_fall_pct hyst_pct idle_na divider_mohm
.endc

.end
