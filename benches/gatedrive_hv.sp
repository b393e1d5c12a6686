gatedrive_hv: both floating-domain predrivers into output-device gates at 300 kHz
* ============================================================================
* gatedrive_hv.sp              gate edges, dead time and diagonal lead
* ============================================================================

.param fclk   = 300k
.param period = {1 / fclk}
.param start  = 100n
.param nov    = 20n
.param mid    = {vddh / 2}
.csparam per   = {period}
.csparam begin = {start}
.csparam gap   = {nov}

* ----------------------------------------------------------------------------
* Phase source, the core's 5 V output buffer
* ----------------------------------------------------------------------------
.subckt phase5 in out vdd vss
XN1 mid in  vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP1 mid in  vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN2 out mid vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XP2 out mid vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
.ends phase5

* ----------------------------------------------------------------------------
* Output devices of one leg on a resistive load
* ----------------------------------------------------------------------------
* The output devices of halfbridge, each drain on 10 Ohm to mid-supply, so
* both drains swing by several volts and the gates carry Miller charge.
.subckt leg_load gp gn mid vddh vss
XMP drain_p gp vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=1800 l=0.5 nf=36 ad=900 as=1050 pd=1836 ps=2142
XMN drain_n gn vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=650  l=0.5 nf=13 ad=350 as=350  pd=714  ps=714
RP  drain_p mid 10
RN  drain_n mid 10
.ends leg_load

* ----------------------------------------------------------------------------
* Supplies, phases and control lines
* ----------------------------------------------------------------------------
* phase_a falls, and phase_b rises nov later, as the core gives them
Vdd   vdd   0 {vdd}
Vvddh vddh  0 {vddh}
Vdrv  vdd_drive  0 {vdd}
Vdrvh vddh_drive 0 {vddh}
Vvfl  vfl   0 {vddh - vdd}
Vhold holdp 0 {vddh}
Vmid  mid   0 {mid}
Va    src_a 0 pulse(0 {vdd} {start}              1n 1n {period / 2 - nov - 1n} {period})
Vb    src_b 0 pulse(0 {vdd} {start + period / 2} 1n 1n {period / 2 - nov - 1n} {period})
Vhi   hi    0 {vdd}
XDA   src_a phase_a vdd 0 phase5
XDB   src_b phase_b vdd 0 phase5
XEP   hi    en_p    vdd 0 phase5
XEN   hi    en_n    vdd 0 phase5
XBR   0     brk     vdd 0 phase5

* ----------------------------------------------------------------------------
* Predrivers and output devices, as in the top level
* ----------------------------------------------------------------------------
* The predrivers take their supplies from sources of their own, so that their
* currents can be read apart from the output devices.
Xpda phase_a phase_b en_p en_n brk holdp gpa gna vfl vddh_drive vdd_drive 0 predriver_hv
Xpdb phase_b phase_a en_p en_n brk holdp gpb gnb vfl vddh_drive vdd_drive 0 predriver_hv
Xlda gpa gna mid vddh 0 leg_load
Xldb gpb gnb mid vddh 0 leg_load

* wire-load estimates
Cw_pha phase_a 0 30f
Cw_phb phase_b 0 30f
Cw_gpa gpa 0 20f
Cw_gna gna 0 20f
Cw_gpb gpb 0 20f
Cw_gnb gnb 0 20f

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
* Every figure is read on the second cycle. The record covers one whole
* period after the first edge read, for the charge taken from vfl.
.option reltol=1e-4
.save v(gpa) v(gna) v(gpb) v(gnb) v(vdd) v(vddh) v(vfl) i(Vvfl) i(Vdrv) i(Vdrvh)
.save v(xpda.hs) v(xpda.hs_b) v(xpda.p2) v(xpda.p3) v(xpda.p4)
.save v(xpdb.hs) v(xpdb.hs_b) v(xpdb.p2) v(xpdb.p3) v(xpdb.p4)
.save v(xpda.xup.drop) v(xpda.xup.drop_b) v(xpda.sense) v(xpda.p_on)
.save v(xpdb.xup.drop) v(xpdb.xup.drop_b) v(xpdb.sense) v(xpdb.p_on)
.tran 0.1n {start + 2 * period} 0 0.2n

.control
run
let swing = v(vdd)[0]
let rail  = v(vddh)[0]
let n10 = 0.1 * swing
let n90 = 0.9 * swing
let p10 = rail - 0.1 * swing
let p90 = rail - 0.9 * swing
let n1v = 1
let p1v = rail - 1
let t1  = begin + per - gap - 20e-9
let t2  = begin + per + per / 2 - gap - 20e-9

* gate edges, 10-90 % of each gate's own swing
meas tran gpa_fall trig v(gpa) val=$&p10 fall=1 td=$&t1 targ v(gpa) val=$&p90 fall=1 td=$&t1
meas tran gpa_rise trig v(gpa) val=$&p90 rise=1 td=$&t2 targ v(gpa) val=$&p10 rise=1 td=$&t2
meas tran gnb_rise trig v(gnb) val=$&n10 rise=1 td=$&t1 targ v(gnb) val=$&n90 rise=1 td=$&t1
meas tran gnb_fall trig v(gnb) val=$&n90 fall=1 td=$&t2 targ v(gnb) val=$&n10 fall=1 td=$&t2
meas tran gpb_fall trig v(gpb) val=$&p10 fall=1 td=$&t2 targ v(gpb) val=$&p90 fall=1 td=$&t2
meas tran gpb_rise trig v(gpb) val=$&p90 rise=1 td=$&t1 targ v(gpb) val=$&p10 rise=1 td=$&t1
meas tran gna_rise trig v(gna) val=$&n10 rise=1 td=$&t2 targ v(gna) val=$&n90 rise=1 td=$&t2
meas tran gna_fall trig v(gna) val=$&n90 fall=1 td=$&t1 targ v(gna) val=$&n10 fall=1 td=$&t1
let gp_edge_ns   = max(max(gpa_fall, gpa_rise), max(gpb_fall, gpb_rise)) * 1e9
let gn_edge_ns   = max(max(gna_fall, gna_rise), max(gnb_fall, gnb_rise)) * 1e9
let gate_edge_ns = max(gp_edge_ns, gn_edge_ns)
print gp_edge_ns gn_edge_ns gate_edge_ns

* dead time, from the off-going gate 90 % toward off to the on-coming gate
* 10 % toward on, each against its own source (vddh for gp, vss for gn)
meas tran gna_off when v(gna)=$&n10 fall=1 td=$&t1
meas tran gpa_on  when v(gpa)=$&p10 fall=1 td=$&t1
meas tran gpa_off when v(gpa)=$&p10 rise=1 td=$&t2
meas tran gna_on  when v(gna)=$&n10 rise=1 td=$&t2
meas tran gnb_off when v(gnb)=$&n10 fall=1 td=$&t2
meas tran gpb_on  when v(gpb)=$&p10 fall=1 td=$&t2
meas tran gpb_off when v(gpb)=$&p10 rise=1 td=$&t1
meas tran gnb_on  when v(gnb)=$&n10 rise=1 td=$&t1
let dead_a_np_ns = (gpa_on - gna_off) * 1e9
let dead_a_pn_ns = (gna_on - gpa_off) * 1e9
let dead_b_np_ns = (gpb_on - gnb_off) * 1e9
let dead_b_pn_ns = (gnb_on - gpb_off) * 1e9
let dead_min_ns  = min(min(dead_a_np_ns, dead_a_pn_ns), min(dead_b_np_ns, dead_b_pn_ns))
print dead_a_np_ns dead_a_pn_ns dead_b_np_ns dead_b_pn_ns dead_min_ns

* diagonal lead: the pull-up 1 V into conduction against the other leg's
* pull-down 1 V into conduction, positive when the pull-up is first
meas tran gpa_1v when v(gpa)=$&p1v fall=1 td=$&t1
meas tran gnb_1v when v(gnb)=$&n1v rise=1 td=$&t1
meas tran gpb_1v when v(gpb)=$&p1v fall=1 td=$&t2
meas tran gna_1v when v(gna)=$&n1v rise=1 td=$&t2
let lead_a_ps = (gnb_1v - gpa_1v) * 1e12
let lead_b_ps = (gna_1v - gpb_1v) * 1e12
let lead_worst_ps = max(abs(lead_a_ps), abs(lead_b_ps))
print lead_a_ps lead_b_ps lead_worst_ps

* gate charge that both legs push into vfl over one period
let t3 = begin + per - gap - 100e-9
let t4 = t3 + per
meas tran vfl_charge integ i(Vvfl) from=$&t3 to=$&t4
let vfl_sink_pc = vfl_charge * 1e12
let vfl_sink_ua = vfl_charge / per * 1e6
print vfl_sink_pc vfl_sink_ua

* the predrivers' own supply currents over the same period, both legs
meas tran drive_vdd_charge  integ i(Vdrv)  from=$&t3 to=$&t4
meas tran drive_vddh_charge integ i(Vdrvh) from=$&t3 to=$&t4
let drive_vdd_ua  = -drive_vdd_charge / per * 1e6
let drive_vddh_ua = -drive_vddh_charge / per * 1e6
print drive_vdd_ua drive_vddh_ua

* ratings in the floating domain over the whole record. NMOS there have
* their sources and bodies on vfl and PMOS on vddh, so a node's distance
* from either rail is a gate-source voltage.
let above_a = vecmax(v(xpda.hs) - v(vfl))
let above_a = max(above_a, vecmax(v(xpda.hs_b) - v(vfl)))
let above_a = max(above_a, vecmax(v(xpda.p2) - v(vfl)))
let above_a = max(above_a, vecmax(v(xpda.p3) - v(vfl)))
let above_a = max(above_a, vecmax(v(xpda.p4) - v(vfl)))
let above_a = max(above_a, vecmax(v(gpa) - v(vfl)))
let below_a = vecmax(v(vddh) - v(xpda.hs))
let below_a = max(below_a, vecmax(v(vddh) - v(xpda.hs_b)))
let below_a = max(below_a, vecmax(v(vddh) - v(xpda.p2)))
let below_a = max(below_a, vecmax(v(vddh) - v(xpda.p3)))
let below_a = max(below_a, vecmax(v(vddh) - v(xpda.p4)))
let below_a = max(below_a, vecmax(v(vddh) - v(gpa)))
let above_b = vecmax(v(xpdb.hs) - v(vfl))
let above_b = max(above_b, vecmax(v(xpdb.hs_b) - v(vfl)))
let above_b = max(above_b, vecmax(v(xpdb.p2) - v(vfl)))
let above_b = max(above_b, vecmax(v(xpdb.p3) - v(vfl)))
let above_b = max(above_b, vecmax(v(xpdb.p4) - v(vfl)))
let above_b = max(above_b, vecmax(v(gpb) - v(vfl)))
let below_b = vecmax(v(vddh) - v(xpdb.hs))
let below_b = max(below_b, vecmax(v(vddh) - v(xpdb.hs_b)))
let below_b = max(below_b, vecmax(v(vddh) - v(xpdb.p2)))
let below_b = max(below_b, vecmax(v(vddh) - v(xpdb.p3)))
let below_b = max(below_b, vecmax(v(vddh) - v(xpdb.p4)))
let below_b = max(below_b, vecmax(v(vddh) - v(gpb)))
let floating_vgs_max_v = max(max(above_a, below_a), max(above_b, below_b))

* drain-source of the devices that span both domains: the shifter's
* pull-downs and cascodes, and the gp sense PMOS and its cascode
let span_a = vecmax(v(xpda.xup.drop))
let span_a = max(span_a, vecmax(v(xpda.xup.drop_b)))
let span_a = max(span_a, vecmax(v(xpda.hs) - v(xpda.xup.drop)))
let span_a = max(span_a, vecmax(v(xpda.hs_b) - v(xpda.xup.drop_b)))
let span_a = max(span_a, vecmax(v(vddh) - v(xpda.sense)))
let span_a = max(span_a, vecmax(v(xpda.sense) - v(xpda.p_on)))
let span_b = vecmax(v(xpdb.xup.drop))
let span_b = max(span_b, vecmax(v(xpdb.xup.drop_b)))
let span_b = max(span_b, vecmax(v(xpdb.hs) - v(xpdb.xup.drop)))
let span_b = max(span_b, vecmax(v(xpdb.hs_b) - v(xpdb.xup.drop_b)))
let span_b = max(span_b, vecmax(v(vddh) - v(xpdb.sense)))
let span_b = max(span_b, vecmax(v(xpdb.sense) - v(xpdb.p_on)))
let span_vds_max_v = max(span_a, span_b)
let sense_vgs_max_v = max(vecmax(v(vdd) - v(xpda.p_on)), vecmax(v(vdd) - v(xpdb.p_on)))
print floating_vgs_max_v span_vds_max_v sense_vgs_max_v
.endc

.end
