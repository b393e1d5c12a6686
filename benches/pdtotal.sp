shadrv pdtotal: vdd and vddl current together in power-down with the clock running
* ============================================================================
* pdtotal.sp                   power-down current from both supplies
* ============================================================================

.param fburst = 300e3
.include $ROOT/benches/lib/closedloop.spice

* supplies
* The pin drivers take their current from a source of their own (pins.spice),
* so vlogic feeds only the IP: the analog top and the logic's output drivers.
Vsupply vdd  0 {vdd}
Vlogic  vddl 0 {vddl}

* pd and en as in the pdcurrent bench
Ven   en_in   0 pwl(0 0 {2.75 * period} 0 {2.75 * period + 2n} {vddl})
Vpd   pd_in   0 pwl(0 0 {0.05 * period} 0 {0.05 * period + 2n} {vddl})
Vtest test_in 0 0
Vlsn  listen_in 0 0
Vdmp  damped_in 0 0

.save i(vsupply) i(vlogic)
.tran 5n 20u 0 100n

.control
run
let ivdd  = -i(vsupply)
let ivddl = -i(vlogic)
set wr_singlescale
set wr_vecnames
wrdata pdtotal.txt ivdd ivddl
.endc
.end
