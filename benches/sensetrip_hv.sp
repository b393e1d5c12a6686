sensetrip_hv: thresholds of the vddh sense comparator referred to the leg
* ============================================================================
* sensetrip_hv.sp              vddh sense thresholds and tap headroom
* ============================================================================

.include $ROOT/benches/lib/drv18.spice

.param rsrc = 10k

* ----------------------------------------------------------------------------
* Supplies and leg drive
* ----------------------------------------------------------------------------
Vdd  vdd  0 {vdd}
Vddl vddl 0 {vddl}
Vddh vddh 0 {vddh}

* The leg ramps 400 us up to vddh + 0.3 V and 400 us back behind the source
* resistance, slow against the divider's 1.6 MOhm and its wiring.
Vleg drive 0 pwl(0 0 40u 0 440u {vddh + 0.3} 480u {vddh + 0.3} 880u 0 900u 0)
Rsrc drive out {rsrc}

* the same block with its leg held at vddh + 0.3 V
Vtop top 0 {vddh + 0.3}

* ----------------------------------------------------------------------------
* Blocks and their next stage
* ----------------------------------------------------------------------------
Xdut out sense vdd vddl 0 sense_hv
Xtop top stop  vdd vddl 0 sense_hv

* the logic's input buffer, and a wire estimate on the leg
Xload sense load vddl 0 drv18
Cw_out out 0 150f

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
.control
save out sense vdd vddl vddh top xtop.tap vtop#branch

op
let tap_top_v      = v(xtop.tap)
let tap_headroom_v = v(vdd) - v(xtop.tap)
let divider_mohm   = v(top) / (-i(Vtop)) / 1e6
print tap_top_v tap_headroom_v divider_mohm

* The 0.5 us step limit holds the readout to about 5 mV of out.
tran 0.1u 900u 0 0.5u

let vddh_level = v(vddh)[0]
let half       = v(vddl)[0] / 2
meas tran th_rise_v find v(out) when v(sense)=$&half rise=1
meas tran th_fall_v find v(out) when v(sense)=$&half fall=1

let hyst_v        = th_rise_v - th_fall_v
let margin_low_v  = th_fall_v
let margin_high_v = vddh_level - th_rise_v
print hyst_v margin_low_v margin_high_v
.endc

.end
