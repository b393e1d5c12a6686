coredelay: channel delays of the core, request to 5 V phase
* ============================================================================
* coredelay.sp                 core channel delay difference
* ============================================================================

.include $ROOT/benches/lib/drv18.spice
.include $ROOT/spice/predriver.spice

.param period = {1 / 300k}

* ----------------------------------------------------------------------------
* Supplies and requests
* ----------------------------------------------------------------------------
Vdd   vdd  0 {vdd}
Vddl  vddl 0 {vddl}
Vclk  clk  0 pulse(0 {vddl} 0.5u 1n 1n {period / 2 - 1n} {period})
Vclkb clkb 0 pulse({vddl} 0 0.5u 1n 1n {period / 2 - 1n} {period})
Xdrva clk  req_a vddl 0 drv18
Xdrvb clkb req_b vddl 0 drv18

* ----------------------------------------------------------------------------
* Core loaded as in the whole circuit
* ----------------------------------------------------------------------------
* Each phase drives one predriver's pull-up chain and the other's pull-down
* chain, over about 150 um of wire (30 fF, as in the top level).
Xcore req_a req_b phase_a phase_b vddl vdd 0 core
Xpda  phase_a phase_b vdd vdd 0 gpa gna vdd 0 predriver
Xpdb  phase_b phase_a vdd vdd 0 gpb gnb vdd 0 predriver
Cw_pha phase_a 0 30f
Cw_phb phase_b 0 30f

* ----------------------------------------------------------------------------
* Delays on the second cycle
* ----------------------------------------------------------------------------
.control
save v(vdd) v(vddl) v(req_a) v(req_b) v(phase_a) v(phase_b)
* The second falling request is at 5.5 us; the record ends 0.1 us later.
tran 1n 5.6u
let half  = mean(v(vdd)) / 2
let halfl = mean(v(vddl)) / 2

meas tran ra when v(req_a)=$&halfl   rise=2
meas tran pa when v(phase_a)=$&half  rise=2
meas tran fa when v(req_a)=$&halfl   fall=2
meas tran qa when v(phase_a)=$&half  fall=2
meas tran rb when v(req_b)=$&halfl   rise=2
meas tran pb when v(phase_b)=$&half  rise=2
meas tran fb when v(req_b)=$&halfl   fall=2
meas tran qb when v(phase_b)=$&half  fall=2

let delay_rise_a_ns     = (pa - ra) * 1e9
let delay_rise_b_ns     = (pb - rb) * 1e9
let delay_fall_a_ns     = (qa - fa) * 1e9
let delay_fall_b_ns     = (qb - fb) * 1e9
let delay_diff_rise_ns  = delay_rise_a_ns - delay_rise_b_ns
let delay_diff_fall_ns  = delay_fall_a_ns - delay_fall_b_ns
print delay_rise_a_ns delay_rise_b_ns delay_fall_a_ns delay_fall_b_ns
print delay_diff_rise_ns delay_diff_fall_ns
.endc
.end
