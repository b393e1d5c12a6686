shadrv ramp: supply ramps in both orders with the clock running and en high
* ============================================================================
* ramp.sp                      supply ramps with the clock running
* ============================================================================

.param fburst = 300e3
.include $ROOT/benches/lib/closedloop.spice

* supplies: vddl down and up over 1 ms, then vdd down and up with vddl at 0 V
Vsupply vdd  0 pwl(0 {vdd} 1.15m {vdd} 1.35m 0 1.55m {vdd} 1.6m {vdd})
Vlogic  vddl 0 pwl(0 {vddl} 50u {vddl} 550u 0 1.05m {vddl} 1.1m {vddl} 1.15m 0 1.6m 0)

* en high from the third edge on, so the bridge switches whenever the logic can
Ven   en_in   0 pwl(0 0 {2.75 * period} 0 {2.75 * period + 2n} {vddl})
Vpd   pd_in   0 0
Vtest test_in 0 0
Vlsn  listen_in 0 0
Vdmp  damped_in 0 0

.save v(xdut.gpa) v(xdut.gna) v(xdut.gpb) v(xdut.gnb) v(vdd) i(vsupply)
.tran 10n 1.6m 0 {period / 20}

.control
run
let gpa  = v(xdut.gpa)
let gna  = v(xdut.gna)
let gpb  = v(xdut.gpb)
let gnb  = v(xdut.gnb)
let vdd  = v(vdd)
let ivdd = -i(vsupply)
set wr_singlescale
set wr_vecnames
wrdata ramp.txt gpa gna gpb gnb vdd ivdd
.endc
.end
