model leg: predriver and half-bridge switching into a held output
* ============================================================================
* leg.sp                       leg switching delays for the model
* ============================================================================

.include $HEADER
.include $NETLIST
.include $ROOT/benches/lib/drv18.spice

.option reltol=1e-4

* ----------------------------------------------------------------------------
* Phase drivers, sized as the shifter's output buffer
* ----------------------------------------------------------------------------
.subckt phase5 in out vdd vss
XN1 mid in  vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1  l=0.5 ad=0.29 as=0.29 pd=2.58  ps=2.58
XP1 mid in  vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2  l=0.5 ad=0.58 as=0.58 pd=4.58  ps=4.58
XN2 out mid vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6  l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XP2 out mid vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=14 l=0.5 ad=4.06 as=4.06 pd=28.58 ps=28.58
.ends phase5

* ----------------------------------------------------------------------------
* Supplies, phases and controls
* ----------------------------------------------------------------------------
* Pull-down off then pull-up on, the reverse, then the brake and each enable
* turning its device off and on again.
Vdd  vdd  0 {vdd}
Vddl vddl 0 {vddl}
Vup  up_src 0 pwl(0 0 120n 0 121n {vdd} 300n {vdd} 301n 0
+                 1220n 0 1221n {vdd} 1600n {vdd} 1601n 0)
Vdn  dn_src 0 pwl(0 {vdd} 100n {vdd} 101n 0 320n 0 321n {vdd} 500n {vdd} 501n 0
+                 900n 0 901n {vdd} 1200n {vdd} 1201n 0)
Vbk  brk_src 0 pwl(0 0 600n 0 601n {vddl} 800n {vddl} 801n 0)
Ven  enn_src 0 pwl(0 {vddl} 1000n {vddl} 1001n 0 1100n 0 1101n {vddl})
Vep  enp_src 0 pwl(0 {vddl} 1300n {vddl} 1301n 0 1400n 0 1401n {vddl})
Xup  up_src up vdd 0 phase5
Xdn  dn_src dn vdd 0 phase5
Xdbk brk_src brake    vddl 0 drv18
Xden enn_src enable_n vddl 0 drv18
Xdep enp_src enable_p vddl 0 drv18
Xlsp enable_p en_p en_p_b vddl vdd 0 lsctl
Xlsn enable_n en_n en_n_b vddl vdd 0 lsctl
Xlsb brake    brk  brk_b  vddl vdd 0 lsctl

* ----------------------------------------------------------------------------
* Leg under test, and the other leg's predriver on the same phases
* ----------------------------------------------------------------------------
* The output is held at mid-supply, so the current into it is the branch
* conductance at the crossing.
Xpd    up dn en_p en_n brk gp gn vdd 0 predriver
Xother dn up en_p en_n brk gp2 gn2 vdd 0 predriver
Xhb    gp gn 0 out vdd 0 halfbridge
Xhb2   gp2 gn2 0 out2 vdd 0 halfbridge
Vout   out  0 {vdd / 2}
Vout2  out2 0 {vdd / 2}
Cw_up  up   0 {cw_phase}
Cw_dn  dn   0 {cw_phase}
Cw_gp  gp   0 {cw_gate}
Cw_gn  gn   0 {cw_gate}
Cw_gp2 gp2  0 {cw_gate}
Cw_gn2 gn2  0 {cw_gate}
Cw_enp en_p 0 {cw_control}
Cw_enn en_n 0 {cw_control}
Cw_brk brk  0 {cw_control}

.control
save v(up) v(dn) v(brake) v(enable_n) v(enable_p) v(gp) v(gn) i(vout) v(vdd) v(vddl)
tran 0.1n 1700n 0 0.1n
let up       = v(up)
let dn       = v(dn)
let brake    = v(brake)
let enable_n = v(enable_n)
let enable_p = v(enable_p)
let gp       = v(gp)
let gn       = v(gn)
let iout     = i(vout)
let vdd      = v(vdd)
let vddl     = v(vddl)
set wr_singlescale
set wr_vecnames
wrdata leg.txt up dn brake enable_n enable_p gp gn iout vdd vddl
quit
.endc
.end
