stage: two predrivers and two halfbridges into the BVD load
* ============================================================================
* stage.sp                     output stage skew, edges and dead time
* ============================================================================

.include $ROOT/benches/lib/bvd.spice

.param fclk=300k lm=2.81m nov=15n
.param period={1/fclk} start=100n
.csparam per={period} start={start}

* ----------------------------------------------------------------------------
* Shifter stand-in, 5 V inverter pair
* ----------------------------------------------------------------------------
.subckt drv5 in out vdd vss
XN1 mid in  vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2  l=0.5 ad=1.2 as=1.2 pd=5.2  ps=5.2
XP1 mid in  vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4  l=0.5 ad=2.4 as=2.4 pd=9.2  ps=9.2
XN2 out mid vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6  l=0.5 ad=3.6 as=3.6 pd=13.2 ps=13.2
XP2 out mid vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 ad=7.2 as=7.2 pd=25.2 ps=25.2
.ends drv5

* ----------------------------------------------------------------------------
* Supplies and phases
* ----------------------------------------------------------------------------
Vdd  vdd 0 {vdd}
Vlo  lo  0 0
Vhi  hi  0 {vdd}
Va   src_a 0 pulse(0 {vdd} {start}          1n 1n {period/2-nov-1n} {period})
Vb   src_b 0 pulse(0 {vdd} {start+period/2} 1n 1n {period/2-nov-1n} {period})
XDA  src_a phase_a vdd 0 drv5
XDB  src_b phase_b vdd 0 drv5

* ----------------------------------------------------------------------------
* Output stage and load
* ----------------------------------------------------------------------------
XPA  phase_a phase_b hi hi lo gpa gna vdd 0 predriver
XPB  phase_b phase_a hi hi lo gpb gnb vdd 0 predriver
XHA  gpa gna lo outp vdd 0 halfbridge
XHB  gpb gnb lo outn vdd 0 halfbridge
XLD  outp outn bvd lm={lm}
* sense divider stand-ins
XRSA outp 0 0 sky130_fd_pr__res_high_po w=1 l=3075
XRSB outn 0 0 sky130_fd_pr__res_high_po w=1 l=3075

.save v(outp) v(outn) v(gpa) v(gna) v(gpb) v(gnb) i(Vdd) v(vdd)
.tran 1n {start+10*period+50n}

.control
run
let vh   = v(vdd)[0]/2
let v10  = v(vdd)[0]*0.1
let v90  = v(vdd)[0]*0.9
let t2   = start+per-20e-9
let t2h  = t2+per/2
let t10  = start+9*per-20e-9
let t10h = t10+per/2
let vd   = v(outp)-v(outn)
let vcm  = (v(outp)+v(outn))/2

* skew, t50 of cycle 2
meas tran tpr when v(outp)=$&vh rise=1 td=$&t2
meas tran tnf when v(outn)=$&vh fall=1 td=$&t2
meas tran tpf when v(outp)=$&vh fall=1 td=$&t2h
meas tran tnr when v(outn)=$&vh rise=1 td=$&t2h
let skew_rise_ns = (tpr-tnf)*1e9
let skew_fall_ns = (tpf-tnr)*1e9

* common mode at zero crossing
meas tran tzr when vd=0 rise=1 td=$&t2
meas tran tzf when vd=0 fall=1 td=$&t2h
meas tran cm_rise_v find vcm at=$&tzr
meas tran cm_fall_v find vcm at=$&tzf

* gate gaps, 90 % off to 10 % on
meas tran gap1 trig v(gpa) val=$&v90 rise=1 td=$&t2h targ v(gna) val=$&v10 rise=1 td=$&t2h
meas tran gap2 trig v(gna) val=$&v10 fall=1 td=$&t2  targ v(gpa) val=$&v90 fall=1 td=$&t2
meas tran gap3 trig v(gpb) val=$&v90 rise=1 td=$&t2  targ v(gnb) val=$&v10 rise=1 td=$&t2
meas tran gap4 trig v(gnb) val=$&v10 fall=1 td=$&t2h targ v(gpb) val=$&v90 fall=1 td=$&t2h
let dead_min_ns = min(gap1,min(gap2,min(gap3,gap4)))*1e9

* slowest gate edge, 10-90 %
meas tran e1 trig v(gpa) val=$&v90 fall=1 td=$&t2  targ v(gpa) val=$&v10 fall=1 td=$&t2
meas tran e2 trig v(gpa) val=$&v10 rise=1 td=$&t2h targ v(gpa) val=$&v90 rise=1 td=$&t2h
meas tran e3 trig v(gna) val=$&v10 rise=1 td=$&t2h targ v(gna) val=$&v90 rise=1 td=$&t2h
meas tran e4 trig v(gna) val=$&v90 fall=1 td=$&t2  targ v(gna) val=$&v10 fall=1 td=$&t2
meas tran e5 trig v(gpb) val=$&v90 fall=1 td=$&t2h targ v(gpb) val=$&v10 fall=1 td=$&t2h
meas tran e6 trig v(gpb) val=$&v10 rise=1 td=$&t2  targ v(gpb) val=$&v90 rise=1 td=$&t2
meas tran e7 trig v(gnb) val=$&v10 rise=1 td=$&t2  targ v(gnb) val=$&v90 rise=1 td=$&t2
meas tran e8 trig v(gnb) val=$&v90 fall=1 td=$&t2h targ v(gnb) val=$&v10 fall=1 td=$&t2h
let gate_edge_ns = max(e1,max(e2,max(e3,max(e4,max(e5,max(e6,max(e7,e8)))))))*1e9

* swing and edge, cycle 10
let h1   = t10+per/8
let h2   = t10+3*per/8
let l1   = t10h+per/8
let l2   = t10h+3*per/8
meas tran vhigh min vd from=$&h1 to=$&h2
meas tran vlow  max vd from=$&l1 to=$&l2
let swing_vpp = vhigh-vlow
let d10 = vlow+0.1*swing_vpp
let d90 = vlow+0.9*swing_vpp
meas tran er trig vd val=$&d10 rise=1 td=$&t10  targ vd val=$&d90 rise=1 td=$&t10
meas tran ef trig vd val=$&d90 fall=1 td=$&t10h targ vd val=$&d10 fall=1 td=$&t10h
let edge_ns = max(er,ef)*1e9

* rail excursion, cycles 2 to 10
let tlast = t10+per
meas tran pmax max v(outp) from=$&t2 to=$&tlast
meas tran nmax max v(outn) from=$&t2 to=$&tlast
meas tran pmin min v(outp) from=$&t2 to=$&tlast
meas tran nmin min v(outn) from=$&t2 to=$&tlast
let over_v = max(max(pmax,nmax)-2*vh,max(-pmin,-nmin))

* mean supply, cycles 6 to 10
let t6   = start+5*per
let t11  = start+10*per
meas tran iavg avg i(Vdd) from=$&t6 to=$&t11
let ivdd_ma = -iavg*1e3

print skew_rise_ns skew_fall_ns cm_rise_v cm_fall_v dead_min_ns gate_edge_ns
print edge_ns swing_vpp over_v ivdd_ma
.endc

.end
