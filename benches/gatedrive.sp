predriver gate drive: both predrivers into both legs' gates at 300 kHz
* ============================================================================
* gatedrive.sp                 predriver gate edges into the legs
* ============================================================================

.include $ROOT/benches/lib/bvd.spice
.include $ROOT/benches/lib/drv18.spice

* the legs as drawn, from make layout
.include $ROOT/build/layout/halfbridge.spice

.param fclk   = 300k
.param period = {1 / fclk}
.param start  = 100n
.param nov    = 12n
.csparam per   = {period}
.csparam begin = {start}

* ----------------------------------------------------------------------------
* Phase source, the core's 5 V output buffer
* ----------------------------------------------------------------------------
* The last stage is the core's (3/0.5 NMOS, 7/0.5 PMOS), so the predriver's
* first stage sees the core's own source impedance.
.subckt phase5 in out vdd vss
XN1 mid in  vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP1 mid in  vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN2 out mid vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XP2 out mid vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
.ends phase5

* ----------------------------------------------------------------------------
* Supplies, phases and control lines
* ----------------------------------------------------------------------------
Vdd  vdd  0 {vdd}
Vddl vddl 0 {vddl}
Va   src_a 0 pulse(0 {vdd} {start}              1n 1n {period / 2 - nov - 1n} {period})
Vb   src_b 0 pulse(0 {vdd} {start + period / 2} 1n 1n {period / 2 - nov - 1n} {period})
Vhi  hi    0 {vdd}
XDA  src_a phase_a vdd 0 phase5
XDB  src_b phase_b vdd 0 phase5
XEP  hi    en_p    vdd 0 phase5
XEN  hi    en_n    vdd 0 phase5
XBR  0     brk     vdd 0 phase5
XBL  0     bleed   vddl 0 drv18

* ----------------------------------------------------------------------------
* Predrivers, legs and load, as in the top level
* ----------------------------------------------------------------------------
Xpda phase_a phase_b en_p en_n brk gpa gna vdd 0 predriver
Xpdb phase_b phase_a en_p en_n brk gpb gnb vdd 0 predriver
Xhba gpa gna bleed outp vdd 0 halfbridge
Xhbb gpb gnb bleed outn vdd 0 halfbridge
XLD  outp outn bvd lm=2.81m
XRSA outp 0 0 sky130_fd_pr__res_high_po w=0.35 l=1280
XRSB outn 0 0 sky130_fd_pr__res_high_po w=0.35 l=1280

* the top level's wire-load estimates on these nets
Cw_gpa gpa 0 20f
Cw_gna gna 0 20f
Cw_gpb gpb 0 20f
Cw_gnb gnb 0 20f
Cw_outp outp 0 150f
Cw_outn outn 0 150f

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
* Edges are read on the second cycle, after the first edge of the burst.
.option reltol=1e-4
.save v(gpa) v(gna) v(gpb) v(gnb) v(vdd)
* The record stops 0.3 us after the last edge that is read.
.tran 0.1n {start + 1.5 * period + 0.3u} 0 0.2n

.control
run
let v10 = 0.1 * v(vdd)[0]
let v90 = 0.9 * v(vdd)[0]
let t2  = begin + per - 20e-9
let t2h = t2 + per / 2

meas tran gpa_fall trig v(gpa) val=$&v90 fall=1 td=$&t2  targ v(gpa) val=$&v10 fall=1 td=$&t2
meas tran gpa_rise trig v(gpa) val=$&v10 rise=1 td=$&t2h targ v(gpa) val=$&v90 rise=1 td=$&t2h
meas tran gna_rise trig v(gna) val=$&v10 rise=1 td=$&t2h targ v(gna) val=$&v90 rise=1 td=$&t2h
meas tran gna_fall trig v(gna) val=$&v90 fall=1 td=$&t2  targ v(gna) val=$&v10 fall=1 td=$&t2
meas tran gpb_fall trig v(gpb) val=$&v90 fall=1 td=$&t2h targ v(gpb) val=$&v10 fall=1 td=$&t2h
meas tran gpb_rise trig v(gpb) val=$&v10 rise=1 td=$&t2  targ v(gpb) val=$&v90 rise=1 td=$&t2
meas tran gnb_rise trig v(gnb) val=$&v10 rise=1 td=$&t2  targ v(gnb) val=$&v90 rise=1 td=$&t2
meas tran gnb_fall trig v(gnb) val=$&v90 fall=1 td=$&t2h targ v(gnb) val=$&v10 fall=1 td=$&t2h

let gp_edge_ns   = max(max(gpa_fall, gpa_rise), max(gpb_fall, gpb_rise)) * 1e9
let gn_edge_ns   = max(max(gna_fall, gna_rise), max(gnb_fall, gnb_rise)) * 1e9
let gate_edge_ns = max(gp_edge_ns, gn_edge_ns)
print gp_edge_ns gn_edge_ns gate_edge_ns
.endc

.end
