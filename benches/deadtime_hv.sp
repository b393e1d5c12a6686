shadrv_hv deadtime: gate gaps and diagonal leads over a 3-cycle burst and its brake
* ============================================================================
* deadtime_hv.sp               dead time and diagonal lead of shadrv_hv
* ============================================================================

.param fburst = 300e3
.include $ROOT/benches/lib/closedloop_hv.spice

* supplies
Vhigh   vddh 0 {vddh}
Vsupply vdd  0 {vdd}
Vlogic  vddl 0 {vddl}

* en high at three rising edges, then the brake; timing as in the burst bench
Ven   en_in   0 pwl(0 0 {2.75 * period} 0 {2.75 * period + 2n} {vddl}
+                   {5.75 * period} {vddl} {5.75 * period + 2n} 0)
Vpd   pd_in   0 0
Vtest test_in 0 0
Vlsn  listen_in 0 0
Vdmp  damped_in 0 0

.save v(xdut.gpa) v(xdut.gna) v(xdut.gpb) v(xdut.gnb) v(xdut.xcore.phase18_a) v(xdut.xcore.phase18_b)
+ v(vddh) v(vdd) v(vddl)
.tran 1n {8.6 * period} 0 20n

* Each pull-up gate is read against its own source, vddh, and moved down by
* vddh - vdd, so that meas judges both gates of a leg on the 0 to vdd scale of
* shadrv: off within 10 % of vdd from its source, a diagonal's device on 1 V
* from its off rail.
.control
run
let gpa     = v(xdut.gpa) - v(vddh) + v(vdd)
let gna     = v(xdut.gna)
let gpb     = v(xdut.gpb) - v(vddh) + v(vdd)
let gnb     = v(xdut.gnb)
let phase_a = v(xdut.xcore.phase18_a)
let phase_b = v(xdut.xcore.phase18_b)
let vdd     = v(vdd)
let vddl    = v(vddl)
set wr_singlescale
set wr_vecnames
wrdata deadtime.txt gpa gna gpb gnb phase_a phase_b vdd vddl
.endc
.end
