bleed: burst end with one leg released onto its bleed
* ============================================================================
* bleed.sp                     far-leg undershoot and decay at burst end
* ============================================================================

.include $ROOT/benches/lib/bvd.spice
.include $ROOT/benches/lib/drv18.spice

.param release=2u half={1/600k}

* ----------------------------------------------------------------------------
* Gate drivers, 5 V inverter pairs
* ----------------------------------------------------------------------------
.subckt drv5 in out vdd vss
XN1 mid in  vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4  l=0.5 ad=2.4  as=2.4  pd=9.2  ps=9.2
XP1 mid in  vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8  l=0.5 ad=4.8  as=4.8  pd=17.2 ps=17.2
XN2 out mid vss vss sky130_fd_pr__nfet_g5v0d10v5 w=24 l=0.5 ad=14.4 as=14.4 pd=49.2 ps=49.2
XP2 out mid vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=48 l=0.5 ad=28.8 as=28.8 pd=97.2 ps=97.2
.ends drv5

* ----------------------------------------------------------------------------
* Supplies and controls
* ----------------------------------------------------------------------------
* Leg A is held low, leg B high until its pull-up is released, bleeds on.
Vdd  vdd  0 {vdd}
Vdl  vddl 0 {vddl}
Vhi  hi   0 {vdd}
Vlo  lo   0 0
Vrel rel  0 pulse(0 {vdd} {release} 1n 1n 1 2)
XGPA hi   gpa    vdd 0 drv5
XGNA hi   gna    vdd 0 drv5
XGPB rel  gpb    vdd 0 drv5
XGNB lo   gnb    vdd 0 drv5
XBL  vddl bleed  vddl 0 drv18

* ----------------------------------------------------------------------------
* Output stage and load
* ----------------------------------------------------------------------------
XHA  gpa gna bleed outp vdd 0 halfbridge
XHB  gpb gnb bleed outn vdd 0 halfbridge
XLD  outp outn bvd lm=2.81m
* sense divider stand-ins
XRSA outp 0 0 sky130_fd_pr__res_high_po w=1 l=3075
XRSB outn 0 0 sky130_fd_pr__res_high_po w=1 l=3075

.save v(outp) v(outn) v(gpb)
.tran 1n {release+2*half}

.control
run
let vh = 0.5*v(gpb)[0]
meas tran trel when v(gpb)=$&vh rise=1
let tend = trel+1/600e3

* lowest outp while bleeding
meas tran outp_min_v min v(outp) from=$&trel to=$&tend

* outn half a clock after release
meas tran outn_at_half_v find v(outn) at=$&tend

print outp_min_v outn_at_half_v
.endc

.end
