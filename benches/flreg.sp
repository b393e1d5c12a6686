flreg: floating-rail regulator start-up, idle, 300 kHz burst and load step
* ============================================================================
* flreg.sp                     floating-rail regulator alone
* ============================================================================

.param half={1/600k} release=25u burst=80u step=160u

* ----------------------------------------------------------------------------
* Supplies from 0 V, then regen
* ----------------------------------------------------------------------------
* regen rises in 1 ns with vfl still at vddh, the hardest release for the
* follower's gate-source rating
Vddh vddh  0 pwl(0 0 20u {vddh})
Vdd  vdd   0 pwl(0 0 20u {vdd})
Vren regen 0 pwl(0 0 {release} 0 {release+1n} {vdd})
Xdut vddh vfl vdd regen 0 flreg

* ----------------------------------------------------------------------------
* Loads into vfl
* ----------------------------------------------------------------------------
* 25 pC an edge, two edges a clock at 300 kHz, 20 clocks
Iedge 0 vfl pulse(0 5m {burst} 1n 1n 4n {half} 40)
* 50 uA step after the burst
Istep 0 vfl pwl(0 0 {step} 0 {step+10n} 50u {step+40u} 50u {step+40u+10n} 0)

* ----------------------------------------------------------------------------
* A second copy held off
* ----------------------------------------------------------------------------
Vddh0 vddh0 0 {vddh}
Vdd0  vdd0  0 {vdd}
Xoff  vddh0 vfl0 vdd0 0 0 flreg

.control
save vddh vfl vdd vfl0 vddh0 xdut.gate i(Vddh) i(Vdd) i(Vddh0) i(Vdd0)
tran 10n 240u

let err = v(vddh) - v(vfl) - v(vdd)
let vsg = v(vfl) - v(xdut.gate)

* start-up
meas tran flreg_vsg_max_v    max vsg
meas tran start_settle when err=-0.3 rise=1 td=25u
let flreg_start_us = (start_settle - 25u) * 1e6

* idle
meas tran flreg_idle_v     avg err from=60u to=75u
meas tran idle_ivddh       avg i(Vddh) from=60u to=75u
meas tran idle_ivdd        avg i(Vdd)  from=60u to=75u
let flreg_ivddh_ua = -idle_ivddh * 1e6
let flreg_ivdd_ua  = -idle_ivdd * 1e6

* 300 kHz burst
meas tran flreg_burst_max_v max err from=80u to=146.67u
meas tran flreg_burst_min_v min err from=80u to=146.67u
meas tran burst_ivddh       avg i(Vddh) from=80u to=146.67u
let flreg_burst_ivddh_ua = -burst_ivddh * 1e6

* load step
meas tran flreg_step_max_v max err from=160u to=240u
meas tran flreg_step_min_v min err from=160u to=240u
meas tran flreg_step_end_v avg err from=195u to=200u

* regen low
meas tran off_ivddh avg i(Vddh0) from=200u to=240u
meas tran off_ivdd  avg i(Vdd0)  from=200u to=240u
meas tran off_rail  avg v(vfl0)  from=200u to=240u
let flreg_off_ivddh_ua = -off_ivddh * 1e6
let flreg_off_ivdd_ua  = -off_ivdd * 1e6
let flreg_off_vfl_v    = v(vddh0)[0] - off_rail

print flreg_start_us flreg_vsg_max_v flreg_idle_v flreg_ivddh_ua flreg_ivdd_ua
print flreg_burst_max_v flreg_burst_min_v flreg_burst_ivddh_ua
print flreg_step_max_v flreg_step_min_v flreg_step_end_v
print flreg_off_ivddh_ua flreg_off_ivdd_ua flreg_off_vfl_v
.endc

.end
