* ============================================================================
* nop_cell.spice               non-overlap cell, NOR with delay line
* ============================================================================

.subckt nop_cell req fb phase delayed vddl vss

* request inverter
XMNR  reqb    req   vss   vss  sky130_fd_pr__nfet_01v8  w=0.65   l=0.15   ad=0.19  as=0.19  pd=1.88  ps=1.88 $ one NOR input, fast edge
XMPR  reqb    req   vddl  vddl sky130_fd_pr__pfet_01v8  w=1.3    l=0.15   ad=0.38  as=0.38  pd=3.18  ps=3.18 $ twice the NMOS

* NOR of reqb and fb
XMNA  nor     reqb  vss   vss  sky130_fd_pr__nfet_01v8  w=0.65   l=0.15   ad=0.19  as=0.19  pd=1.88  ps=1.88 $ request release, the fast path
XMNB  nor     fb    vss   vss  sky130_fd_pr__nfet_01v8  w=0.65   l=0.15   ad=0.19  as=0.19  pd=1.88  ps=1.88 $ same as XMNA
XMPB  stack   fb    vddl  vddl sky130_fd_pr__pfet_01v8  w=2.6    l=0.15   ad=0.75  as=0.75  pd=5.78  ps=5.78 $ two in series, each four times the NMOS
XMPA  nor     reqb  stack vddl sky130_fd_pr__pfet_01v8  w=2.6    l=0.15   ad=0.75  as=0.75  pd=5.78  ps=5.78 $ same as XMPB

* phase buffer
XMN1  norb    nor   vss   vss  sky130_fd_pr__nfet_01v8  w=0.65   l=0.15   ad=0.19  as=0.19  pd=1.88  ps=1.88 $ taper of about three to XMN2
XMP1  norb    nor   vddl  vddl sky130_fd_pr__pfet_01v8  w=1.3    l=0.15   ad=0.38  as=0.38  pd=3.18  ps=3.18
XMN2  phase   norb  vss   vss  sky130_fd_pr__nfet_01v8  w=2.0    l=0.15   ad=0.58  as=0.58  pd=4.58  ps=4.58 $ shifter input inverter, one 4/0.5 gate and wire
XMP2  phase   norb  vddl  vddl sky130_fd_pr__pfet_01v8  w=4.0    l=0.15   ad=1.16  as=1.16  pd=8.58  ps=8.58

* delay line
* The two long-channel stages set the non-overlap. Short stages at either end
* keep the phase node lightly loaded and square the edge for the other NOR.
XMND1 line1   phase vss   vss  sky130_fd_pr__nfet_01v8  w=0.42   l=0.15   ad=0.12  as=0.12  pd=1.42  ps=1.42 $ light load on phase
XMPD1 line1   phase vddl  vddl sky130_fd_pr__pfet_01v8  w=0.84   l=0.15   ad=0.24  as=0.24  pd=2.26  ps=2.26
XMND2 line2   line1 vss   vss  sky130_fd_pr__nfet_01v8  w=0.42   l=6      ad=0.12  as=0.12  pd=1.42  ps=1.42 $ L=6 sets about 7 ns a stage at tt
XMPD2 line2   line1 vddl  vddl sky130_fd_pr__pfet_01v8  w=0.84   l=6      ad=0.24  as=0.24  pd=2.26  ps=2.26 $ L=6 sets about 7 ns a stage at tt
XMND3 line3   line2 vss   vss  sky130_fd_pr__nfet_01v8  w=0.42   l=6      ad=0.12  as=0.12  pd=1.42  ps=1.42
XMPD3 line3   line2 vddl  vddl sky130_fd_pr__pfet_01v8  w=0.84   l=6      ad=0.24  as=0.24  pd=2.26  ps=2.26
XMND4 delayed line3 vss   vss  sky130_fd_pr__nfet_01v8  w=0.65   l=0.15   ad=0.19  as=0.19  pd=1.88  ps=1.88 $ sharp edge into the other NOR
XMPD4 delayed line3 vddl  vddl sky130_fd_pr__pfet_01v8  w=1.3    l=0.15   ad=0.38  as=0.38  pd=3.18  ps=3.18

.ends nop_cell
