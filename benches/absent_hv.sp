shadrv_hv absent: pull-up gates and vddh current with vdd or vddl missing
* ============================================================================
* absent_hv.sp                 pull-up hold with a supply missing
* ============================================================================

.param fburst = 300e3
.include $ROOT/benches/lib/closedloop_hv.spice

* ----------------------------------------------------------------------------
* States
* ----------------------------------------------------------------------------
* state 1: vdd absent, pd low
* state 2: vdd absent, pd high
* state 3: vddl absent, vdd present
* vddh sits at the top of its range at every corner, where the hold's divider
* and the floating swing are largest.
.param state = 1
.param high  = 10.0
.param vdd_on  = {state == 3 ? vdd : 0}
.param vddl_on = {state == 3 ? 0 : vddl}
.param pd_on   = {state == 2 ? vddl : 0}

Vhigh   vddh 0 {high}
Vsupply vdd  0 {vdd_on}
Vlogic  vddl 0 {vddl_on}

* pd must change once to reach the logic, as in the pdcurrent bench
Ven   en_in   0 0
Vpd   pd_in   0 pwl(0 0 {0.05 * period} 0 {0.05 * period + 2n} {pd_on})
Vtest test_in 0 0
Vlsn  listen_in 0 0
Vdmp  damped_in 0 0

* ----------------------------------------------------------------------------
* Start
* ----------------------------------------------------------------------------
* The record starts the moment vdd is lost: the floating rail still vdd below
* vddh and both shifter latches on (out low), so both pull-up gates start at
* vfl. Without the hold they would stay there. In state 3 vdd is present, so
* the shifters' inputs turn the latches off at once.
.ic v(xdut.vfl)={high - vdd}
+   v(xdut.xpda.hs)={high - vdd} v(xdut.xpda.hs_b)={high}
+   v(xdut.xpdb.hs)={high - vdd} v(xdut.xpdb.hs_b)={high}

.save v(vddh) v(xdut.gpa) v(xdut.gpb) v(xdut.holdp) v(xdut.vfl) i(vhigh)
.tran 10n 100u 0 200n

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
* gp is read at the end of the record and the vddh current over its last
* 5 us. The times come from averages of a flag over the record, which never
* fail: a hold that never engages reads as the whole record.
.control
run
let gp_a   = v(xdut.gpa) - v(vddh)
let gp_b   = v(xdut.gpb) - v(vddh)
let drop   = v(vddh) - v(xdut.holdp)
let open   = drop lt 2.5
let away   = (gp_a lt -0.3) + (gp_b lt -0.3)
let away   = away gt 0.5
let tail   = length(gp_a) - 1
meas tran hold_share avg open from=0 to=100u
meas tran gate_share avg away from=0 to=100u
meas tran ivddh avg i(vhigh) from=95u to=100u
meas tran gp_a_end find gp_a at=100u
meas tran gp_b_end find gp_b at=100u
let absent_gp_v     = min(gp_a_end, gp_b_end)
let absent_ivddh_ua = -ivddh * 1e6
let absent_hold_us  = hold_share * 100
let absent_gate_us  = gate_share * 100
let absent_rail_v   = v(vddh)[tail] - v(xdut.vfl)[tail]
print absent_gp_v
print absent_ivddh_ua
print absent_hold_us
print absent_gate_us
print absent_rail_v
.endc
.end
