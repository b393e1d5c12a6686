shadrv pdcurrent: vdd current in power-down with the clock running
* ============================================================================
* pdcurrent.sp                 power-down supply current
* ============================================================================

.param fburst = 300e3
.include $ROOT/benches/lib/closedloop.spice

* supplies
Vsupply vdd  0 {vdd}
Vlogic  vddl 0 {vddl}

* pd rises before the first clock edge and stays high, en rises later so that
* only pd holds the bridge off. pd must change once to reach the logic.
Ven   en_in   0 pwl(0 0 {2.75 * period} 0 {2.75 * period + 2n} {vddl})
Vpd   pd_in   0 pwl(0 0 {0.05 * period} 0 {0.05 * period + 2n} {vddl})
Vtest test_in 0 0
Vlsn  listen_in 0 0
Vdmp  damped_in 0 0

.save i(vsupply)
.tran 5n 20u 0 100n

.control
run
let ivdd = -i(vsupply)
set wr_singlescale
set wr_vecnames
wrdata pdcurrent.txt ivdd
.endc
.end
