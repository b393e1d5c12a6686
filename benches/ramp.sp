shadrv ramp: supply ramps in both orders with the clock running and en high
* ============================================================================
* ramp.sp                      supply ramps with the clock running
* ============================================================================

.param fburst = 300e3
.include $ROOT/benches/lib/closedloop.spice

* ----------------------------------------------------------------------------
* Supplies, in two records
* ----------------------------------------------------------------------------
* Part 1 takes vddl down over 0.5 ms. Part 2 drops it in 50 us, brings it up
* over 0.5 ms, drops it again in 50 us and then takes vdd down and up with
* vddl at 0 V. One record of all three ramps took 22 to 27 minutes at ff_cold
* with every block extracted, close to the 30-minute limit of one run, and
* each part takes about half. Every slope is the whole record's.
.param part     = 1
.param fall_end = {part == 1 ? 550u : 100u}
.param up_level = {part == 1 ? 0 : vddl}
.param ramp_end = {part == 1 ? 0.6m : 1.15m}

Vsupply vdd  0 pwl(0 {vdd} 0.7m {vdd} 0.9m 0 1.1m {vdd} 1.15m {vdd})
Vlogic  vddl 0 pwl(0 {vddl} 50u {vddl} {fall_end} 0 600u {up_level} 650u {up_level} 700u 0 1.15m 0)

* en high from the third edge on, so the bridge switches whenever the logic can
Ven   en_in   0 pwl(0 0 {2.75 * period} 0 {2.75 * period + 2n} {vddl})
Vpd   pd_in   0 0
Vtest test_in 0 0
Vlsn  listen_in 0 0
Vdmp  damped_in 0 0

.save v(xdut.gpa) v(xdut.gna) v(xdut.gpb) v(xdut.gnb) v(vdd) i(vsupply)
.tran 10n {ramp_end} 0 {period / 20}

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
