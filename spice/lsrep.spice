* ============================================================================
* lsrep.spice                  replica of hvls between vdd and vss
* ============================================================================

.subckt lsrep in in_b out out_b vdd vss

* Every device, size and bias matches hvls with vfl at vss and vddh at vdd,
* so the pull-down path passes the same latch flip as the pull-up path.

* ----------------------------------------------------------------------------
* Pull-downs
* ----------------------------------------------------------------------------
XMN1 drop_b in   vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16  l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMN2 drop   in_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16  l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* ----------------------------------------------------------------------------
* Cascodes
* ----------------------------------------------------------------------------
XMC1 out_b vss drop_b out_b sky130_fd_pr__pfet_g5v0d10v5 w=16  l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMC2 out   vss drop   out   sky130_fd_pr__pfet_g5v0d10v5 w=16  l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* ----------------------------------------------------------------------------
* Latch
* ----------------------------------------------------------------------------
XMP1 out_b out   vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.6 l=0.5 ad=0.17 as=0.17 pd=1.78 ps=1.78
XMP2 out   out_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.6 l=0.5 ad=0.17 as=0.17 pd=1.78 ps=1.78
XMK1 out_b out   vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1   l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMK2 out   out_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1   l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Power-up bias toward off
* ----------------------------------------------------------------------------
XCL1 out_b vss  sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XML1 out_b out   vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2  ad=0.12 as=0.12 pd=1.42 ps=1.42
XML2 out   out_b vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2  ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends lsrep
