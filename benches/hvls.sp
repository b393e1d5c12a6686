hvls: floating-domain shifter static current, ratings and flip delays
* ============================================================================
* hvls.sp                      hvls static states, ratings and flips
* ============================================================================

* ----------------------------------------------------------------------------
* Input source, the 5 V buffer of the gate ahead of hvls
* ----------------------------------------------------------------------------
.subckt buffer5 in out vdd vss
XN1 mid in  vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP1 mid in  vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN2 out mid vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6  l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XP2 out mid vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58
.ends buffer5

* first stage of the predriver's chain, on out only as in predriver_hv
.subckt chain_input in low high
XN out in low  low  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58  ps=2.58
XP out in high high sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends chain_input

* ----------------------------------------------------------------------------
* Supplies and stimulus
* ----------------------------------------------------------------------------
* vfl starts collapsed onto vddh with both inputs low and then falls to
* vddh - vdd, so the first state read is the one the latch lands in by
* itself. The inputs then hold in high, in low and in high again.
Vdd   vdd  0 {vdd}
Vvddh vddh 0 {vddh}
Vvfl  vfl  0 pwl(0 {vddh} 100n {vddh} 300n {vddh - vdd})
Vsa   sa   0 pwl(0 0 1u 0 1.001u {vdd} 3u {vdd} 3.001u 0 5u 0 5.001u {vdd})
Vsb   sb   0 pwl(0 0 3u 0 3.001u {vdd} 5u {vdd} 5.001u 0)
Xba   sa in   vdd 0 buffer5
Xbb   sb in_b vdd 0 buffer5

Xdut  in in_b out out_b vfl vddh 0 hvls
Xla   out   vfl vddh chain_input
Cw_out   out   0 10f
Cw_out_b out_b 0 10f

* the replica beside it, from buffers of its own on the same sources
Xra   sa rin   vdd 0 buffer5
Xrb   sb rin_b vdd 0 buffer5
Xrep  rin rin_b rout rout_b vdd 0 lsrep
Xrla  rout   0 vdd chain_input
Cw_rout   rout   0 10f
Cw_rout_b rout_b 0 10f

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
.control
save v(vdd) v(vddh) v(vfl) v(in) v(in_b) v(out) v(out_b) v(rout)
+ v(xdut.drop) v(xdut.drop_b) i(Vvddh) i(Vvfl)
tran 0.05n 6.5u 0 1n

let rail  = v(vddh)[0]
let swing = v(vdd)[0]
let half  = swing / 2
let mid   = rail - half

* static states: both inputs low, in high, in low, in high again
meas tran start_vddh avg i(Vvddh) from=0.8u to=0.95u
meas tran start_vfl  avg i(Vvfl)  from=0.8u to=0.95u
meas tran start_out  find v(out)  at=0.95u
meas tran high_vddh  avg i(Vvddh) from=2.6u to=2.95u
meas tran high_vfl   avg i(Vvfl)  from=2.6u to=2.95u
meas tran high_out   find v(out)  at=2.95u
meas tran high_out_b find v(out_b) at=2.95u
meas tran low_vddh   avg i(Vvddh) from=4.6u to=4.95u
meas tran low_vfl    avg i(Vvfl)  from=4.6u to=4.95u
meas tran low_out    find v(out)  at=4.95u
meas tran low_out_b  find v(out_b) at=4.95u
meas tran end_vddh   avg i(Vvddh) from=6.1u to=6.45u
meas tran end_vfl    avg i(Vvfl)  from=6.1u to=6.45u

* Currents are printed as drawn from each rail, in nA, so a negative vfl
* figure is charge that the shifter pushes into vfl.
let vddh_start_na = -start_vddh * 1e9
let vfl_start_na  = -start_vfl  * 1e9
let vddh_high_na  = -high_vddh  * 1e9
let vfl_high_na   = -high_vfl   * 1e9
let vddh_low_na   = -low_vddh   * 1e9
let vfl_low_na    = -low_vfl    * 1e9
let vddh_end_na   = -end_vddh   * 1e9
let vfl_end_na    = -end_vfl    * 1e9
let vddh_static_na = max(max(abs(vddh_high_na), abs(vddh_low_na)), abs(vddh_end_na))
let vfl_static_na  = max(max(abs(vfl_high_na), abs(vfl_low_na)), abs(vfl_end_na))
print vddh_start_na vfl_start_na vddh_high_na vfl_high_na vddh_low_na vfl_low_na
print vddh_end_na vfl_end_na vddh_static_na vfl_static_na

* out levels: out sits at vddh when off and at vfl when on
let start_out_v    = start_out - rail + swing
let out_high_gap_v = rail - high_out
let out_low_gap_v  = low_out - (rail - swing)
let out_b_high_gap_v = rail - low_out_b
let out_b_low_gap_v  = high_out_b - (rail - swing)
let start_off = start_out gt mid
print start_out_v out_high_gap_v out_low_gap_v out_b_high_gap_v out_b_low_gap_v start_off

* flips: input through vdd/2 to the latch node through the floating midpoint
meas tran in_b_rise when v(in_b)=$&half rise=1 td=2.9u
meas tran in_rise   when v(in)=$&half   rise=1 td=4.9u
meas tran out_fall  when v(out)=$&mid   fall=1 td=2.9u
meas tran out_b_rise when v(out_b)=$&mid rise=1 td=2.9u
meas tran out_rise  when v(out)=$&mid   rise=1 td=4.9u
meas tran out_b_fall when v(out_b)=$&mid fall=1 td=4.9u
let flip_on_ps    = (out_fall - in_b_rise) * 1e12
let flip_on_b_ps  = (out_b_rise - in_b_rise) * 1e12
let flip_off_ps   = (out_rise - in_rise) * 1e12
let flip_off_b_ps = (out_b_fall - in_rise) * 1e12
print flip_on_ps flip_on_b_ps flip_off_ps flip_off_b_ps

* the replica's flips, against the same input edges
meas tran rout_fall when v(rout)=$&half fall=1 td=2.9u
meas tran rout_rise when v(rout)=$&half rise=1 td=4.9u
let replica_on_ps  = (rout_fall - in_b_rise) * 1e12
let replica_off_ps = (rout_rise - in_rise) * 1e12
let track_on_ps    = replica_on_ps - flip_on_ps
let track_off_ps   = replica_off_ps - flip_off_ps
print replica_on_ps replica_off_ps track_on_ps track_off_ps

* ratings over the whole record, by the schematic's source of each device.
* Every body is tied to its own source, so no body-source figure is printed.
let vgs_pull  = max(vecmax(v(in)), vecmax(v(in_b)))
let vgs_casc  = max(vecmax(v(out) - v(vfl)), vecmax(v(out_b) - v(vfl)))
let vgs_latch = max(vecmax(v(vddh) - v(out)), vecmax(v(vddh) - v(out_b)))
let vgs_max_v = max(max(vgs_pull, vgs_casc), vgs_latch)
let vds_pull  = max(vecmax(v(xdut.drop)), vecmax(v(xdut.drop_b)))
let vds_casc  = max(vecmax(abs(v(out) - v(xdut.drop))), vecmax(abs(v(out_b) - v(xdut.drop_b))))
let vds_latch = max(vecmax(abs(v(out) - v(vfl))), vecmax(abs(v(vddh) - v(out))))
let vds_latch_b = max(vecmax(abs(v(out_b) - v(vfl))), vecmax(abs(v(vddh) - v(out_b))))
let vds_max_v = max(max(vds_pull, vds_casc), max(vds_latch, vds_latch_b))
print vgs_max_v vds_max_v
.endc

.end
