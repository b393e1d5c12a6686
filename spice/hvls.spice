* ============================================================================
* hvls.spice                   shifter into the floating vfl to vddh domain
* ============================================================================

.subckt hvls in in_b out out_b vfl vddh vss

* ----------------------------------------------------------------------------
* Pull-downs
* ----------------------------------------------------------------------------
* Drains reach vddh while off, 10 V of drain-source at the top of the range.
XMN1 drop_b in   vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16  l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ wide, so the latch flip is a small part of the path
XMN2 drop   in_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16  l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ mirror of XMN1

* ----------------------------------------------------------------------------
* Cascodes
* ----------------------------------------------------------------------------
* Gates at vfl, so a latch node pulled down stops near vfl plus a threshold
* and no pull-down ever draws from vfl or puts more than vddh - vfl on a gate.
* Each sits in an n-well of its own tied to its source. With the body at vddh
* the threshold rises until the pull-down can no longer flip the latch.
XMC1 out_b vfl drop_b out_b sky130_fd_pr__pfet_g5v0d10v5 w=16  l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as wide as the pull-down, little drop in series
XMC2 out   vfl drop   out   sky130_fd_pr__pfet_g5v0d10v5 w=16  l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ mirror of XMC1

* ----------------------------------------------------------------------------
* Latch
* ----------------------------------------------------------------------------
* Two inverters between vfl and vddh. The NMOS take the low node the rest of
* the way to vfl once the latch has flipped, so the chain behind it sees a full
* swing and draws no current. NMOS bodies sit in isolated p-wells on vfl.
XMP1 out_b out   vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.6 l=0.5 ad=0.17 as=0.17 pd=1.78 ps=1.78 $ loses to the pull-down at vdd 4.5 V
XMP2 out   out_b vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.6 l=0.5 ad=0.17 as=0.17 pd=1.78 ps=1.78 $ mirror of XMP1
XMK1 out_b out   vfl  vfl  sky130_fd_pr__nfet_g5v0d10v5 w=1   l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ finishes the low node, never fights a write
XMK2 out   out_b vfl  vfl  sky130_fd_pr__nfet_g5v0d10v5 w=1   l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of XMK1

* ----------------------------------------------------------------------------
* Power-up bias toward off
* ----------------------------------------------------------------------------
* With both inputs low the latch keeps whatever state it has, so the state
* is set when the floating rail forms. The MIM drags out_b down with vfl as
* vfl falls away from vddh, so the latch lands with out high. The two keepers
* hold that state only, and neither draws static current.
XCL1 out_b vfl  sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ about 50 fF, lands the latch off at every corner
XML1 out_b out   vfl  vfl  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, only biases the latch toward off
XML2 out   out_b vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, only biases the latch toward off

.ends hvls
