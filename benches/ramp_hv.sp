shadrv_hv ramp: vddh, vdd and vddl ramped up and down in turn with the clock running and en high
* ============================================================================
* ramp_hv.sp                   supply ramps of shadrv_hv with the clock running
* ============================================================================

* The clock runs at 40 kHz. At 300 kHz, as in the ramp bench of shadrv, a
* first record of this bench with the full vddh and vdd ramps did not finish
* in 30 minutes at tt, because the bridge switches at 10 V through each span
* with all three supplies present.
.param fburst = 40e3
.include $ROOT/benches/lib/closedloop_hv.spice

* ----------------------------------------------------------------------------
* Orders
* ----------------------------------------------------------------------------
* Every record starts with all three supplies at 0 V, brings them up one at a
* time and takes them down again in the same order, so the first supply up is
* also the first down:
*
*   part 1   vddh, vdd, vddl
*   part 2   vdd, vddl, vddh
*   part 3   vddl, vddh, vdd
*
* Each supply is then first and last once in each direction. Counting both
* directions, each also ramps beside each other supply alone.
.param part  = 1
.param pos_h = {part == 1 ? 0 : part == 2 ? 2 : 1}
.param pos_d = {part == 1 ? 1 : part == 2 ? 0 : 2}
.param pos_l = {part == 1 ? 2 : part == 2 ? 1 : 0}

* ----------------------------------------------------------------------------
* Ramps
* ----------------------------------------------------------------------------
* Each supply moves at the slope of its full ramp (vddh and vdd 0.2 ms, vddl
* 0.5 ms from 0 V to full) through the levels at which a block changes
* state, and ten times faster elsewhere:
*
*   vddh   0 V to vdd + 1 V      the regulator leaves its floor at vddh = vdd
*   vdd    0 V to 4 V            the hold releases at vdd 2.5 to 3.6 V
*   vddl   0.6 V to 1.5 V        the shifters stop at 1.04 to 1.17 V and the
*                                logic's drive stretches below 1.6 V
*
* Above those spans every block only switches as in a burst.
.param mid_h  = {min(vddh, vdd + 1)}
.param mid_d  = {min(vdd, 4)}
.param low_l  = 0.6
.param mid_l  = {min(1.5, vddl)}
.param t_h1   = {mid_h / (vddh / 200u)}
.param t_h    = {t_h1 + (vddh - mid_h) / (vddh / 20u)}
.param t_d1   = {mid_d / (vdd / 200u)}
.param t_d    = {t_d1 + (vdd - mid_d) / (vdd / 20u)}
.param t_l0   = {low_l / (vddl / 50u)}
.param t_l1   = {t_l0 + (mid_l - low_l) / (vddl / 500u)}
.param t_l    = {t_l1 + (vddl - mid_l) / (vddl / 50u)}

* 10 us of clock after each ramp, and 100 us after vdd falls, so that the hold
* has engaged before the next supply moves (48 to 108 us after vdd is lost)
.param settle = 10u
.param wait_d = 100u
.param start  = {2 * period}

.param slot_h = {t_h + settle}
.param slot_d = {t_d + settle}
.param slot_l = {t_l + settle}
.param up_h   = {start + (pos_d < pos_h ? slot_d : 0) + (pos_l < pos_h ? slot_l : 0)}
.param up_d   = {start + (pos_h < pos_d ? slot_h : 0) + (pos_l < pos_d ? slot_l : 0)}
.param up_l   = {start + (pos_h < pos_l ? slot_h : 0) + (pos_d < pos_l ? slot_d : 0)}

.param down   = {start + slot_h + slot_d + slot_l}
.param drop_d = {t_d + wait_d}
.param dn_h   = {down + (pos_d < pos_h ? drop_d : 0) + (pos_l < pos_h ? slot_l : 0)}
.param dn_d   = {down + (pos_h < pos_d ? slot_h : 0) + (pos_l < pos_d ? slot_l : 0)}
.param dn_l   = {down + (pos_h < pos_l ? slot_h : 0) + (pos_d < pos_l ? drop_d : 0)}
.param stop   = {down + slot_h + drop_d + slot_l}

Vhigh   vddh 0 pwl(0 0 {up_h} 0 {up_h + t_h1} {mid_h} {up_h + t_h} {vddh}
+                  {dn_h} {vddh} {dn_h + t_h - t_h1} {mid_h} {dn_h + t_h} 0 {stop + 1m} 0)
Vsupply vdd  0 pwl(0 0 {up_d} 0 {up_d + t_d1} {mid_d} {up_d + t_d} {vdd}
+                  {dn_d} {vdd} {dn_d + t_d - t_d1} {mid_d} {dn_d + t_d} 0 {stop + 1m} 0)
Vlogic  vddl 0 pwl(0 0 {up_l} 0 {up_l + t_l0} {low_l} {up_l + t_l1} {mid_l} {up_l + t_l} {vddl}
+                  {dn_l} {vddl} {dn_l + t_l - t_l1} {mid_l} {dn_l + t_l - t_l0} {low_l}
+                  {dn_l + t_l} 0 {stop + 1m} 0)

* nominal vdd, the scale on which meas reads every gate
Vnominal nominal 0 {vdd}

* en high from the third edge on, so the bridge switches whenever the logic can
Ven   en_in   0 pwl(0 0 {2.75 * period} 0 {2.75 * period + 2n} {vddl})
Vpd   pd_in   0 0
Vtest test_in 0 0
Vlsn  listen_in 0 0
Vdmp  damped_in 0 0

.save v(xdut.gpa) v(xdut.gna) v(xdut.gpb) v(xdut.gnb) v(xdut.vfl) v(vddh) v(nominal)
+ i(vhigh) i(vsupply)
* With vddh and vdd both down, much of the stage floats on leakage alone, and
* one record stopped with too small a time step as vdd reached 0 V. A shunt
* of 1 TOhm on every node gives those nodes a path, 10 pA at 10 V.
.options rshunt=1e12
.tran 10n {stop} 0 0.15u

* ----------------------------------------------------------------------------
* Records for meas
* ----------------------------------------------------------------------------
* meas counts a device on once its gate is 10 % of vdd past its off rail, and
* only while its vdd column exceeds 1 V. Each pull-up gate is read against
* vddh, its source, as in the deadtime bench, but moved onto a fixed scale:
* gp - vddh + vdd(nominal), with the nominal vdd in the vdd column too. While
* vdd itself ramps the real swing follows it, so the 10 % marks stay at the
* nominal 0.45 to 0.55 V for both devices, below either threshold, and no
* stretch with vdd under 1 V is left out. The ivdd column is the vddh current.
.control
run
let gpa   = v(xdut.gpa) - v(vddh) + v(nominal)
let gna   = v(xdut.gna)
let gpb   = v(xdut.gpb) - v(vddh) + v(nominal)
let gnb   = v(xdut.gnb)
let vdd   = v(nominal)
let ivdd  = -i(vhigh)
set wr_singlescale
set wr_vecnames
wrdata ramp.txt gpa gna gpb gnb vdd ivdd

* vdd current, and the largest pull-up gate drive and floating swing
let isupply = -i(vsupply)
let drive_a = v(vddh) - v(xdut.gpa)
let drive_b = v(vddh) - v(xdut.gpb)
let swing   = v(vddh) - v(xdut.vfl)
meas tran ipeak_vdd max isupply
meas tran drive_a_max max drive_a
meas tran drive_b_max max drive_b
meas tran ramp_rail_max_v max swing
let ramp_ipeak_vdd_ma = ipeak_vdd * 1e3
let ramp_gate_max_v   = max(drive_a_max, drive_b_max)
print ramp_ipeak_vdd_ma
print ramp_gate_max_v
print ramp_rail_max_v
.endc
.end
