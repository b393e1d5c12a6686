* ============================================================================
* nop_cell.spice               non-overlap cell, NOR with delay line
* ============================================================================

.subckt nop_cell req fb phase delayed vddl vss

* The short PMOS are high-threshold, because at 125 C the standard 1.8 V PMOS
* leaks two to six hundred times more and would set the power-down current.

* request inverter
XMNR   reqb    req   vss    vss  sky130_fd_pr__nfet_01v8     w=1.3    l=0.3    ad=0.38  as=0.38  pd=3.18  ps=3.18 $ one NOR input, fast edge; W/L of 0.65/0.15 at twice L, so each half stays 0.65 wide
XMPR   reqb    req   vddl   vddl sky130_fd_pr__pfet_01v8_hvt w=1.3    l=0.15   ad=0.38  as=0.38  pd=3.18  ps=3.18 $ twice the NMOS

* NOR of reqb and fb
XMNA   nor     reqb  vss    vss  sky130_fd_pr__nfet_01v8     w=1.3    l=0.3    ad=0.38  as=0.38  pd=3.18  ps=3.18 $ request release, the fast path; as XMNR
XMNB   nor     fb    vss    vss  sky130_fd_pr__nfet_01v8     w=1.3    l=0.3    ad=0.38  as=0.38  pd=3.18  ps=3.18 $ same as XMNA
* The stack is drawn as two halves, each with a series node of its own.
XMPB1  stack1  fb    vddl   vddl sky130_fd_pr__pfet_01v8_hvt w=1.3    l=0.15   ad=0.38  as=0.38  pd=3.18  ps=3.18 $ two in series, each four times the NMOS in W/L
XMPA1  nor     reqb  stack1 vddl sky130_fd_pr__pfet_01v8_hvt w=1.3    l=0.15   ad=0.38  as=0.38  pd=3.18  ps=3.18 $ same as XMPB1
XMPB2  stack2  fb    vddl   vddl sky130_fd_pr__pfet_01v8_hvt w=1.3    l=0.15   ad=0.38  as=0.38  pd=3.18  ps=3.18 $ same as XMPB1
XMPA2  nor     reqb  stack2 vddl sky130_fd_pr__pfet_01v8_hvt w=1.3    l=0.15   ad=0.38  as=0.38  pd=3.18  ps=3.18 $ same as XMPB1

* phase buffer
XMN1   norb    nor   vss    vss  sky130_fd_pr__nfet_01v8     w=1.3    l=0.3    ad=0.38  as=0.38  pd=3.18  ps=3.18 $ taper of about three to XMN2, at twice L as XMNR
XMP1   norb    nor   vddl   vddl sky130_fd_pr__pfet_01v8_hvt w=1.3    l=0.15   ad=0.38  as=0.38  pd=3.18  ps=3.18
XMN2   phase   norb  vss    vss  sky130_fd_pr__nfet_01v8     w=2.0    l=0.15   ad=0.58  as=0.58  pd=4.58  ps=4.58 $ shifter input inverter, one 4/0.5 gate and wire
XMP2   phase   norb  vddl   vddl sky130_fd_pr__pfet_01v8_hvt w=4.0    l=0.15   ad=1.16  as=1.16  pd=8.58  ps=8.58

* delay line
* The two long-channel stages set the non-overlap. Short stages at either end
* keep the phase node lightly loaded and square the edge for the other NOR.
XMND1  line1   phase vss    vss  sky130_fd_pr__nfet_01v8     w=0.84   l=0.3    ad=0.24  as=0.24  pd=2.26  ps=2.26 $ light load on phase; W/L of 0.42/0.15 at twice L
XMPD1  line1   phase vddl   vddl sky130_fd_pr__pfet_01v8_hvt w=0.84   l=0.15   ad=0.24  as=0.24  pd=2.26  ps=2.26
* The long NMOS can't be halved in width, so each is split in length into two
* series halves, drawn apart as the other devices' halves are.
XMND2A mid2    line1 vss    vss  sky130_fd_pr__nfet_01v8     w=0.42   l=3      ad=0.12  as=0.12  pd=1.42  ps=1.42 $ L=6 in two halves sets about 7 ns a stage at tt
XMND2B line2   line1 mid2   vss  sky130_fd_pr__nfet_01v8     w=0.42   l=3      ad=0.12  as=0.12  pd=1.42  ps=1.42 $ second half of XMND2A
XMPD2  line2   line1 vddl   vddl sky130_fd_pr__pfet_01v8     w=0.84   l=6      ad=0.24  as=0.24  pd=2.26  ps=2.26 $ L=6 sets about 7 ns a stage at tt; standard Vt, as its long channel leaks little
XMND3A mid3    line2 vss    vss  sky130_fd_pr__nfet_01v8     w=0.42   l=3      ad=0.12  as=0.12  pd=1.42  ps=1.42 $ as XMND2A
XMND3B line3   line2 mid3   vss  sky130_fd_pr__nfet_01v8     w=0.42   l=3      ad=0.12  as=0.12  pd=1.42  ps=1.42
XMPD3  line3   line2 vddl   vddl sky130_fd_pr__pfet_01v8     w=0.84   l=6      ad=0.24  as=0.24  pd=2.26  ps=2.26
XMND4  delayed line3 vss    vss  sky130_fd_pr__nfet_01v8     w=1.3    l=0.3    ad=0.38  as=0.38  pd=3.18  ps=3.18 $ sharp edge into the other NOR, at twice L as XMNR
XMPD4  delayed line3 vddl   vddl sky130_fd_pr__pfet_01v8_hvt w=1.3    l=0.15   ad=0.38  as=0.38  pd=3.18  ps=3.18

.ends nop_cell
