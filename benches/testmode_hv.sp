shadrv_hv testmode: the sequencer steps one output device at a time and reads back the signature
* ============================================================================
* testmode_hv.sp               test-mode signature of shadrv_hv, tester load
* ============================================================================

.param period = 1u

* ----------------------------------------------------------------------------
* Tester
* ----------------------------------------------------------------------------

* supplies
Vhigh   vddh 0 {vddh}
Vsupply vdd  0 {vdd}
Vlogic  vddl 0 {vddl}

* Test rises in the low half before the third rising edge. That edge starts
* the sequencer, ALL_OFF to B_DOWN take the next five clocks, each latched at
* its falling edge, and done rises with the last pair at 8.5 periods.
Vtest test_in 0 pwl(0 0 {2.75 * period} 0 {2.75 * period + 2n} {vddl})
Ven   en_in   0 0
Vpd   pd_in   0 0
Vlsn  listen_in 0 0
Vdmp  damped_in 0 0

.include $ROOT/benches/lib/pins_hv.spice

* 1 MHz tester clock, 50 pF on each output and no transducer, as for shadrv
Xcoutp outp 0 sky130_fd_pr__cap_mim_m3_1 w=158 l=158
Xcoutn outn 0 sky130_fd_pr__cap_mim_m3_1 w=158 l=158

.save v(outp) v(outn) v(vddl) v(done)
+ v(sig9) v(sig8) v(sig7) v(sig6) v(sig5) v(sig4) v(sig3) v(sig2) v(sig1) v(sig0)
.tran 1n {11 * period} 0 {period / 100}

.control
run

* ----------------------------------------------------------------------------
* Readback
* ----------------------------------------------------------------------------

* times in us at the 1 MHz tester clock
meas tran sig9_v find v(sig9) at=10.75u
meas tran sig8_v find v(sig8) at=10.75u
meas tran sig7_v find v(sig7) at=10.75u
meas tran sig6_v find v(sig6) at=10.75u
meas tran sig5_v find v(sig5) at=10.75u
meas tran sig4_v find v(sig4) at=10.75u
meas tran sig3_v find v(sig3) at=10.75u
meas tran sig2_v find v(sig2) at=10.75u
meas tran sig1_v find v(sig1) at=10.75u
meas tran sig0_v find v(sig0) at=10.75u
meas tran done_early_v find v(done) at=8.25u
meas tran done_late_v  find v(done) at=10.75u

* legs 5 ns before each latching edge
meas tran outp_off_v    find v(outp) at=4.495u
meas tran outn_off_v    find v(outn) at=4.495u
meas tran outp_a_up_v   find v(outp) at=5.495u
meas tran outn_a_up_v   find v(outn) at=5.495u
meas tran outp_a_down_v find v(outp) at=6.495u
meas tran outn_a_down_v find v(outn) at=6.495u
meas tran outp_b_up_v   find v(outp) at=7.495u
meas tran outn_b_up_v   find v(outn) at=7.495u
meas tran outp_b_down_v find v(outp) at=8.495u
meas tran outn_b_down_v find v(outn) at=8.495u

* sig bits that differ from 00 10 00 01 00 (sig9 first), and one more error
* if done is not low before the last latch and high after it
let half = v(vddl)[0] / 2
let bit9 = sig9_v gt half
let bit8 = sig8_v gt half
let bit7 = sig7_v gt half
let bit6 = sig6_v gt half
let bit5 = sig5_v gt half
let bit4 = sig4_v gt half
let bit3 = sig3_v gt half
let bit2 = sig2_v gt half
let bit1 = sig1_v gt half
let bit0 = sig0_v gt half
let done_fault = (done_early_v gt half) + (done_late_v le half)
let signature_errors = bit9 + bit8 + (1 - bit7) + bit6 + bit5 + bit4 + bit3 + (1 - bit2)
+ + bit1 + bit0 + (done_fault gt 0)
echo "signature $&bit9$&bit8 $&bit7$&bit6 $&bit5$&bit4 $&bit3$&bit2 $&bit1$&bit0, done late $&done_late_v V"

* lowest leg that should read high and highest that should read low
compose high_legs values outp_a_up_v outn_b_up_v
compose low_legs values outp_off_v outn_off_v outn_a_up_v outp_a_down_v outn_a_down_v
+ outp_b_up_v outp_b_down_v outn_b_down_v
let high_leg_min_v = vecmin(high_legs)
let low_leg_max_v  = vecmax(low_legs)

print signature_errors high_leg_min_v low_leg_max_v
.endc
.end
