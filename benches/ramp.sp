shadrv ramp: supply ramps in both orders with the clock running and en high
* ============================================================================
* ramp.sp                      supply ramps with the clock running
* ============================================================================

.param fburst = 300e3
.include $ROOT/benches/lib/closedloop.spice

* ----------------------------------------------------------------------------
* Supplies, in two records
* ----------------------------------------------------------------------------
* The full ramps: part 1 takes vddl down over 0.5 ms; part 2 drops it in
* 50 us, brings it up over 0.5 ms, drops it again in 50 us and then takes vdd
* down and up over 0.2 ms each with vddl at 0 V.
*
* With cut = 1 (the default, and the record that signoff judges) each vddl
* ramp keeps its slope and its timing against the clock, but the stretches
* where vddl stays at or above vtop = 1.5 V are shortened by whole clock
* periods, to about 20 us of switching. The shifters stop changing state at
* 1.17 V (ss_cold) and 1.04 V (ff_cold) on the full record, and the gate
* delays start to stretch below 1.6 V, so every level at which the logic's
* drive fails is passed at the full ramp's slope and at the same clock phase.
* Above 1.5 V the bridge only switches as in a burst, which took half of each
* full record. cut = 0 is the full record (make rampfull).
.param part  = 1
.param cut   = 1
.param vtop  = {cut == 1 ? min(1.5, vddl) : vddl}
.param slow  = {vddl / 500u}
.param fast  = {vddl / 50u}

* Where the full record passes vtop on its first fall (50 us plus the fall
* from vddl to vtop), moved earlier by the whole periods that leave at least
* 20 us before it. With cut = 0 nothing moves.
.param first = {part == 1 ? 50u + (vddl - vtop) / slow : 50u + (vddl - vtop) / fast}
.param shift = {cut == 1 ? period * max(0, floor((first - 20u) / period)) : 0}

* part 1: vtop held, then down at the slow slope to 0, and 50 us at 0
.param p1_down = {first - shift}
.param p1_zero = {p1_down + vtop / slow}

* part 2: a fast drop, the slow rise to vtop, vtop held until the clock phase
* at which the full record's second fall passes vtop, a fast drop, then vdd
* down and up with vddl at 0
.param p2_down  = {first - shift}
.param p2_zero  = {p2_down + vtop / fast}
.param p2_top   = {p2_zero + vtop / slow}
.param second   = {650u + (vddl - vtop) / fast - shift}
.param skip     = {cut == 1 ? period * max(0, floor((second - p2_top - 20u) / period)) : 0}
.param p2_down2 = {second - skip}
.param p2_zero2 = {p2_down2 + vtop / fast}

* part 1's points after the fall are only a tail at 0
.param v_a = {part == 1 ? p1_down : p2_down}
.param v_b = {part == 1 ? p1_zero : p2_zero}
.param v_c = {part == 1 ? p1_zero + 50u : p2_top}
.param v_d = {part == 1 ? p1_zero + 100u : p2_down2}
.param v_e = {part == 1 ? p1_zero + 150u : p2_zero2}
.param lvl_c = {part == 1 ? 0 : vtop}
.param lvl_d = {part == 1 ? 0 : vtop}
.param vdd_fall = {part == 1 ? v_e + 1m : p2_zero2}
.param ramp_end = {part == 1 ? p1_zero + 50u : p2_zero2 + 450u}

Vsupply vdd  0 pwl(0 {vdd} {vdd_fall} {vdd} {vdd_fall + 200u} 0 {vdd_fall + 400u} {vdd} {vdd_fall + 450u} {vdd})
Vlogic  vddl 0 pwl(0 {vtop} {v_a} {vtop} {v_b} 0 {v_c} {lvl_c} {v_d} {lvl_d} {v_e} 0 {v_e + 1m} 0)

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
