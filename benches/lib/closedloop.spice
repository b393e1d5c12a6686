* ============================================================================
* closedloop.spice             whole circuit under its control logic
* ============================================================================
* Needs the parameter fburst, the supplies Vsupply (vdd) and Vlogic (vddl),
* and bench sources on nodes en_in, pd_in, test_in, listen_in and damped_in.
* Rising clock edges fall at (k + 1) periods, and en changes only in a low
* half.

.include $ROOT/benches/lib/bvd.spice

.param period = {1 / fburst}
.param lm     = {fburst < 100e3 ? 158m : 2.81m}

.include $ROOT/benches/lib/pins.spice

* transducer
Xload outp outn bvd lm={lm}
