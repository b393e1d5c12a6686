lsctl power-up: control shifters into both predrivers with vddl absent
* ============================================================================
* lsctlpower.sp                power-up default of the control shifters
* ============================================================================

.include $ROOT/benches/lib/drv18.spice

* the predrivers as drawn, from make layout
.include $ROOT/build/layout/predriver.spice

* ----------------------------------------------------------------------------
* Supplies: vdd ramps up and stays, vddl stays at 0 V
* ----------------------------------------------------------------------------
Vdd  vdd  0 pwl(0 0 100u {vdd} 150u {vdd})
Vddl vddl 0 0

* the logic's output cells, unpowered with vddl
Xdrp 0 enable_p vddl 0 drv18_hvt
Xdrn 0 enable_n vddl 0 drv18_hvt
Xdrb 0 brake    vddl 0 drv18_hvt

* ----------------------------------------------------------------------------
* Shifters and their next stage, as in the top level
* ----------------------------------------------------------------------------
Xlsp enable_p en_p en_p_b vddl vdd 0 lsctl
Xlsn enable_n en_n en_n_b vddl vdd 0 lsctl
Xlsb brake    brk  brk_b  vddl vdd 0 lsctl

* The phases come from the core's 5 V output buffer, low here.
.subckt phase5 in out vdd vss
XN1 mid in  vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP1 mid in  vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN2 out mid vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XP2 out mid vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
.ends phase5
XPH  0 phase vdd 0 phase5
Xpda phase phase en_p en_n brk gpa gna vdd 0 predriver
Xpdb phase phase en_p en_n brk gpb gnb vdd 0 predriver

Cw_enp en_p 0 40f
Cw_enn en_n 0 40f
Cw_brk brk  0 40f

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
.control
save en_p en_n brk vdd
tran 100n 150u 0 0.5u

meas tran en_p_v find v(en_p) at=150u
meas tran en_n_v find v(en_n) at=150u
meas tran brk_v  find v(brk)  at=150u
meas tran vdd_v  find v(vdd)  at=150u

let out_low_v = max(en_p_v, max(en_n_v, brk_v))
print out_low_v vdd_v
.endc

.end
