nop: non-overlap of the phase shifter outputs
* ============================================================================
* nop.sp                       core non-overlap at 300 kHz
* ============================================================================

.include $ROOT/benches/lib/drv18.spice
.include $ROOT/spice/core.spice

.param period = {1 / 300k}

.subckt predriver_input gate vdd vss
XN drain gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP drain gate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends predriver_input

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
* Core with two predriver inputs on each phase
* ----------------------------------------------------------------------------
Xcore req_a req_b phase_a phase_b vddl vdd 0 core
Xload_a1 phase_a vdd 0 predriver_input
Xload_a2 phase_a vdd 0 predriver_input
Xload_b1 phase_b vdd 0 predriver_input
Xload_b2 phase_b vdd 0 predriver_input

* ----------------------------------------------------------------------------
* Measurements on the second cycle
* ----------------------------------------------------------------------------
* On the rise, phase_b falls before phase_a rises. On the fall, the reverse.
.control
save v(vdd) v(vddl) v(req_a) v(phase_a) v(phase_b) v(xcore.xnop_a.nor) v(xcore.xnop_b.nor)
tran 1n 7.5u
let half  = mean(v(vdd)) / 2
let halfl = mean(v(vddl)) / 2

meas tran b_off   when v(phase_b)=$&half fall=2
meas tran a_on    when v(phase_a)=$&half rise=2
meas tran a_off   when v(phase_a)=$&half fall=2
meas tran b_on    when v(phase_b)=$&half rise=2
meas tran nor_b_off when v(xcore.xnop_b.nor)=$&halfl fall=2
meas tran nor_a_on  when v(xcore.xnop_a.nor)=$&halfl rise=2
meas tran nor_a_off when v(xcore.xnop_a.nor)=$&halfl fall=2
meas tran nor_b_on  when v(xcore.xnop_b.nor)=$&halfl rise=2
meas tran req_rise when v(req_a)=$&halfl rise=2
meas tran req_fall when v(req_a)=$&halfl fall=2

let nonoverlap_rise_ns = (a_on - b_off) * 1e9
let nonoverlap_fall_ns = (b_on - a_off) * 1e9
let nonoverlap_min_ns  = min(nonoverlap_rise_ns, nonoverlap_fall_ns)
let nor_gap_ns         = min(nor_a_on - nor_b_off, nor_b_on - nor_a_off) * 1e9
let ls_delay_ns        = (a_off - req_fall) * 1e9
let rise_delay_ns      = (a_on - req_rise) * 1e9
print nonoverlap_rise_ns nonoverlap_fall_ns nonoverlap_min_ns nor_gap_ns ls_delay_ns rise_delay_ns
.endc

.end
