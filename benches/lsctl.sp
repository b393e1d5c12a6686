lsctl: control shifter power-up default and static current
* ============================================================================
* lsctl.sp                     control shifter default state and idle current
* ============================================================================

.include $ROOT/benches/lib/drv18.spice

.subckt predriver_input gate vdd vss
XN drain gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP drain gate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends predriver_input

* ----------------------------------------------------------------------------
* Power-up with vddl absent
* ----------------------------------------------------------------------------
Vramp  vdd_ramp 0 pwl(0 0 100u 5.5)
Vnone  vddl_off 0 0
Xdrv0  vddl_off in0 vddl_off 0 drv18
Xdut0  in0 out0 outb0 vddl_off vdd_ramp 0 lsctl
Xload01 out0 vdd_ramp 0 predriver_input
Xload02 out0 vdd_ramp 0 predriver_input
Xload03 out0 vdd_ramp 0 predriver_input
Xload04 out0 vdd_ramp 0 predriver_input

* ----------------------------------------------------------------------------
* Static current, input high and input low
* ----------------------------------------------------------------------------
Vddl   vddl 0 {vddl}
Vload  vdd_load 0 {vdd}
Vhigh  vdd_high 0 {vdd}
Vlow   vdd_low  0 {vdd}
Xdrvh  vddl in_high vddl 0 drv18
Xdrvl  0    in_low  vddl 0 drv18
Xduth  in_high out_high outb_high vddl vdd_high 0 lsctl
Xdutl  in_low  out_low  outb_low  vddl vdd_low  0 lsctl
Xloadh1 out_high vdd_load 0 predriver_input
Xloadh2 out_high vdd_load 0 predriver_input
Xloadh3 out_high vdd_load 0 predriver_input
Xloadh4 out_high vdd_load 0 predriver_input
Xloadl1 out_low  vdd_load 0 predriver_input
Xloadl2 out_low  vdd_load 0 predriver_input
Xloadl3 out_low  vdd_load 0 predriver_input
Xloadl4 out_low  vdd_load 0 predriver_input

.control
save v(out0) v(outb0) v(out_high) v(out_low) i(Vhigh) i(Vlow)
tran 100n 130u
meas tran lsctl_default_out_v  find v(out0)  at=130u
meas tran lsctl_default_outb_v find v(outb0) at=130u
meas tran idle_high avg i(Vhigh) from=110u to=130u
meas tran idle_low  avg i(Vlow)  from=110u to=130u
meas tran out_high_v find v(out_high) at=130u
meas tran out_low_v  find v(out_low)  at=130u
let lsctl_static_ua = max(abs(idle_high), abs(idle_low)) * 1e6
print lsctl_static_ua
.endc

.end
