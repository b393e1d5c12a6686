shadrv_hv pdtotal: vddh, vdd and vddl current together in power-down
* ============================================================================
* pdtotal_hv.sp                power-down current from all three supplies
* ============================================================================

.param fburst = 300e3
.include $ROOT/benches/lib/closedloop_hv.spice

* supplies
* The pin drivers run on a supply of their own (pins_hv.spice), so vlogic
* feeds only the IP: the analog top and the logic's output drivers.
Vhigh   vddh 0 {vddh}
Vsupply vdd  0 {vdd}
Vlogic  vddl 0 {vddl}

* pd and en as in the pdtotal bench of shadrv
Ven   en_in   0 pwl(0 0 {2.75 * period} 0 {2.75 * period + 2n} {vddl})
Vpd   pd_in   0 pwl(0 0 {0.05 * period} 0 {0.05 * period + 2n} {vddl})
Vtest test_in 0 0
Vlsn  listen_in 0 0
Vdmp  damped_in 0 0

* The hold takes vfl to vddh 50 to 110 us after pd, once the regulator's own
* bleed has lifted it, so the current is averaged from 180 to 200 us.
.save i(vhigh) i(vsupply) i(vlogic) v(vddh) v(xdut.vfl) v(xdut.holdp) v(outp) v(outn)
+ v(xdut.gpa) v(xdut.gpb)
.tran 5n 200u 0 100n

.control
run
let ivddh = -i(vhigh)
let ivdd  = -i(vsupply)
let ivddl = -i(vlogic)
let hold  = v(vddh) - v(xdut.holdp)
let lift  = v(vddh) - v(xdut.vfl)
let gpa_lift = v(vddh) - v(xdut.gpa)
let gpb_lift = v(vddh) - v(xdut.gpb)

* averages
meas tran ivddh_avg avg ivddh from=180u to=200u
meas tran ivdd_avg  avg ivdd  from=180u to=200u
meas tran ivddl_avg avg ivddl from=180u to=200u
let ivddh_ua  = ivddh_avg * 1e6
let ivdd_ua   = ivdd_avg * 1e6
let ivddl_ua  = ivddl_avg * 1e6
let itotal_ua = ivddh_ua + ivdd_ua + ivddl_ua
print itotal_ua ivddh_ua ivdd_ua ivddl_ua

* hold and leg levels at the end of the window
meas tran hold_at  when hold=2 rise=1
let hold_us = hold_at * 1e6
print hold_us
meas tran vfl_below_vddh_v find lift     at=199u
meas tran gpa_below_vddh_v find gpa_lift at=199u
meas tran gpb_below_vddh_v find gpb_lift at=199u
meas tran outp_v           find v(outp)  at=199u
meas tran outn_v           find v(outn)  at=199u
.endc
.end
