* ============================================================================
* predriver_hv.spice           gate drive of one leg on vddh
* ============================================================================

.subckt predriver_hv up dn en_p en_n brake holdp gp gn vfl vddh vdd vss

* ----------------------------------------------------------------------------
* Interlock sense
* ----------------------------------------------------------------------------
* gn_off rises only once gn is below about 1 V
XSN1 gn_off gn     vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4    l=0.5 ad=1.16 as=1.16 pd=8.58  ps=8.58 $ as in predriver
XSP1 gn_off gn     vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1    l=2   ad=0.29 as=0.29 pd=2.58  ps=2.58 $ as in predriver

* gp state shifted down. The sense PMOS conducts once gp is about 1.4 V below
* vddh, and the NMOS cascode with its gate at vdd keeps up to 10 V off the
* 5 V node. The long sink sets the current while gp is on, and nothing flows
* while gp is off.
XSP2 sense  gp     vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=4   l=0.5 ad=1.16 as=1.16 pd=8.58  ps=8.58 $ W/L 8 against the sink, trips about 1.4 V below vddh
XSC2 sense  vdd    p_on vss  sky130_fd_pr__nfet_g5v0d10v5 w=1   l=0.5 ad=0.29 as=0.29 pd=2.58  ps=2.58 $ passes only the sense current
XSK2 p_on   vdd    vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, sets the current drawn while gp is on
XSR2 p_on   gp_off keep vdd  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lifts p_on past the cascode's drop, so XSP3 shuts
XSR3 keep   gp_off vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ must stay well under the sink, or gp_off sticks low
XSN3 gp_off p_on   vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=2   l=0.5 ad=0.58 as=0.58 pd=4.58  ps=4.58 $ small inverter to gp_off
XSP3 gp_off p_on   vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5 w=2   l=0.5 ad=0.58 as=0.58 pd=4.58  ps=4.58 $ small inverter to gp_off

* ----------------------------------------------------------------------------
* Pull-up request
* ----------------------------------------------------------------------------
* NAND3 of up, en_p and gn_off, up next to the output. It is built as the
* pull-down request with its brake input at vss, so both requests see the
* same devices and the same load on their outputs.
XPA1 p1     up     pa1  vss  sky130_fd_pr__nfet_g5v0d10v5 w=12  l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as the pull-down request gate
XPA2 p1     vss    pa1  vss  sky130_fd_pr__nfet_g5v0d10v5 w=12  l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ dummy for the brake input
XPA3 pa1    en_p   pa2  vss  sky130_fd_pr__nfet_g5v0d10v5 w=12  l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as the pull-down request gate
XPA4 pa2    gn_off vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=12  l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as the pull-down request gate
XPA5 pa3    vss    vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5 w=16  l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ always on, stands for the brake PMOS
XPA6 p1     up     pa3  vdd  sky130_fd_pr__pfet_g5v0d10v5 w=16  l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as the pull-down request gate
XPA7 p1     en_p   vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5 w=2   l=0.5 ad=0.58 as=0.58 pd=4.58  ps=4.58 $ weak, settled long before an edge
XPA8 p1     gn_off vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5 w=2   l=0.5 ad=0.58 as=0.58 pd=4.58  ps=4.58 $ as XPA7
XPI1 p1_b   p1     vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=6   l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ drives the 16 um pull-down of hvls
XPI2 p1_b   p1     vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5 w=15  l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ PMOS 2.5 times the NMOS

* ----------------------------------------------------------------------------
* Pull-down request
* ----------------------------------------------------------------------------
* n1 = not((dn or brake) and en_n and gp_off), dn next to the output
XNA1 n1     dn     na1  vss  sky130_fd_pr__nfet_g5v0d10v5 w=12  l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as in predriver
XNA2 n1     brake  na1  vss  sky130_fd_pr__nfet_g5v0d10v5 w=12  l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as in predriver
XNA3 na1    en_n   na2  vss  sky130_fd_pr__nfet_g5v0d10v5 w=12  l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as in predriver
XNA4 na2    gp_off vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=12  l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as in predriver
XNA5 na3    brake  vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5 w=16  l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as in predriver
XNA6 n1     dn     na3  vdd  sky130_fd_pr__pfet_g5v0d10v5 w=16  l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as in predriver
XNA7 n1     en_n   vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5 w=2   l=0.5 ad=0.58 as=0.58 pd=4.58  ps=4.58 $ as in predriver
XNA8 n1     gp_off vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5 w=2   l=0.5 ad=0.58 as=0.58 pd=4.58  ps=4.58 $ as in predriver
XNI1 n1_b   n1     vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=6   l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as XPI1
XNI2 n1_b   n1     vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5 w=15  l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ as XPI2

* ----------------------------------------------------------------------------
* Shifters
* ----------------------------------------------------------------------------
* hvls lifts the pull-up request and its replica carries the pull-down
* request, so both gates of a diagonal pass one latch flip
Xup p1 p1_b hs hs_b vfl vddh vss hvls
Xdn n1 n1_b ls ls_b vdd vss lsrep

* ----------------------------------------------------------------------------
* Pull-up chain, floating
* ----------------------------------------------------------------------------
* NMOS bodies sit in isolated p-wells on vfl. The first stage matches the
* pull-down chain's. It is PMOS-heavy so that it trips early on the
* latch node's fall, while the pull-down still has headroom. That cut the
* lead's shift from vddh 8 V to 10 V from 26 to 18 ps at tt.
XPB1 p2     hs     vfl  vfl  sky130_fd_pr__nfet_g5v0d10v5 w=1   l=0.5 ad=0.29 as=0.29 pd=2.58  ps=2.58 $ weak, only the release edge
XPB2 p2     hs     vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=8   l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ PMOS-heavy, trips early on the latch node's fall
XPC1 p3     p2     vfl  vfl  sky130_fd_pr__nfet_g5v0d10v5 w=7   l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ fanout about 3 from here to gp's driver
XPC2 p3     p2     vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=18  l=0.5 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ fanout about 3
XPD1 p4     p3     vfl  vfl  sky130_fd_pr__nfet_g5v0d10v5 w=18  l=0.5 nf=2 ad=2.7 as=5.4 pd=20 ps=26 $ fanout about 3
XPD2 p4     p3     vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=48  l=0.5 nf=2 ad=7.2 as=14.4 pd=50 ps=56 $ fanout about 3
XPE1 gp     p4     vfl  vfl  sky130_fd_pr__nfet_g5v0d10v5 w=48  l=0.5 nf=4 ad=14.4 as=14.4 pd=54 ps=54 $ gp falls in 0.4 to 0.6 ns (10-90 %)
XPE2 gp     p4     vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=160 l=0.5 nf=8 ad=48 as=48 pd=170 ps=170 $ release edge of gp

* hold of gp at vddh while vdd is absent or pd is asserted. vfl has then
* collapsed onto vddh, so the chain has no supply to fight it with.
XH  gp     holdp  vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=4   l=0.5 ad=1.16 as=1.16 pd=8.58  ps=8.58 $ holds gp only, the chain has no supply by then

* ----------------------------------------------------------------------------
* Pull-down chain
* ----------------------------------------------------------------------------
XNB1 n2     ls     vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=1   l=0.5 ad=0.29 as=0.29 pd=2.58  ps=2.58 $ as XPB1
XNB2 n2     ls     vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5 w=8   l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as XPB2
* XNC1 sets the diagonal's lead. At 7 um gn came about 35 ps ahead of gp at
* tt and at 4 um about 50 ps behind it. 5.5 um puts the lead between -15 and
* +18 ps at the four corners and both ends of vddh (gate-drive bench,
* schematic).
XNC1 n3     n2     vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=5.5 l=0.5 ad=1.6  as=1.6  pd=11.58 ps=11.58
XNC2 n3     n2     vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5 w=18  l=0.5 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ as XPC2
XND1 gn     n3     vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=40  l=0.5 nf=4 ad=12 as=12 pd=46 ps=46 $ release edge of gn
XND2 gn     n3     vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5 w=60  l=0.5 nf=4 ad=18 as=18 pd=66 ps=66 $ gn rises in 0.3 to 0.5 ns (10-90 %)

.ends predriver_hv
