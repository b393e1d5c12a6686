* ============================================================================
* testloop.spice               whole circuit in test mode, tester load
* ============================================================================
* Needs the supplies Vsupply (vdd) and Vlogic (vddl) and a bench source on
* test_in. The tester clocks at 1 MHz, rising edges at (k + 1) us, loads each
* output with 50 pF to ground and connects no transducer.

.param period = 1u

* ----------------------------------------------------------------------------
* Tester
* ----------------------------------------------------------------------------

Ven   en_in   0 0
Vpd   pd_in   0 0
Vlsn  listen_in 0 0
Vdmp  damped_in 0 0

.include $ROOT/benches/lib/pins.spice

* 50 pF on each output, the kit's MIM capacitor as in the half-bridge hold
Xcoutp outp 0 sky130_fd_pr__cap_mim_m3_1 w=158 l=158
Xcoutn outn 0 sky130_fd_pr__cap_mim_m3_1 w=158 l=158
