* ============================================================================
* closedloop_hv.spice          shadrv_hv under its control logic
* ============================================================================
* Needs the parameter fburst, the supplies Vhigh (vddh), Vsupply (vdd) and
* Vlogic (vddl), and bench sources on nodes en_in, pd_in, test_in, listen_in
* and damped_in.

.include $ROOT/benches/lib/bvd.spice

.param period = {1 / fburst}
.param lm     = {fburst < 100e3 ? 158m : 2.81m}

.include $ROOT/benches/lib/pins_hv.spice

* transducer
Xload outp outn bvd lm={lm}
