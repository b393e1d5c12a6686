* ============================================================================
* predriver.spice              gated tapered gate drive for one leg
* ============================================================================

.subckt predriver up dn en_p en_n brake gp gn vdd vss

* ----------------------------------------------------------------------------
* Interlock sense
* ----------------------------------------------------------------------------
* gn_off rises only once gn is below about 1 V
XSN1 gn_off gn     vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4   l=0.5 ad=2.4  as=2.4  pd=9.2   ps=9.2
XSP1 gn_off gn     vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1   l=2   ad=0.6  as=0.6  pd=3.2   ps=3.2

* The pull-up is really off only above about vdd - 1.2 V, so the sense NMOS is
* narrow and long and gp_off stays low until then.
XSN2 p_on   gp     vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=8   ad=0.3  as=0.3  pd=2.2   ps=2.2
XSP2 p_on   gp     vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10  l=0.5 ad=6    as=6    pd=21.2  ps=21.2
XSN3 gp_off p_on   vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2   l=0.5 ad=1.2  as=1.2  pd=5.2   ps=5.2
XSP3 gp_off p_on   vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4   l=0.5 ad=2.4  as=2.4  pd=9.2   ps=9.2

* ----------------------------------------------------------------------------
* Pull-up chain
* ----------------------------------------------------------------------------
* NAND3 of up, en_p and gn_off. up sits next to the output, so the enable and
* the interlock, settled long before an edge, add no delay to it.
XPA1 p1     up     pa1 vss sky130_fd_pr__nfet_g5v0d10v5 w=12  l=0.5 ad=7.2  as=7.2  pd=25.2  ps=25.2
XPA2 pa1    en_p   pa2 vss sky130_fd_pr__nfet_g5v0d10v5 w=12  l=0.5 ad=7.2  as=7.2  pd=25.2  ps=25.2
XPA3 pa2    gn_off vss vss sky130_fd_pr__nfet_g5v0d10v5 w=12  l=0.5 ad=7.2  as=7.2  pd=25.2  ps=25.2
XPA4 p1     up     vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12  l=0.5 ad=7.2  as=7.2  pd=25.2  ps=25.2
XPA5 p1     en_p   vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2   l=0.5 ad=1.2  as=1.2  pd=5.2   ps=5.2
XPA6 p1     gn_off vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2   l=0.5 ad=1.2  as=1.2  pd=5.2   ps=5.2

XPB1 p2     p1     vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20  l=0.5 ad=12   as=12   pd=41.2  ps=41.2
XPB2 p2     p1     vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=32  l=0.5 ad=19.2 as=19.2 pd=65.2  ps=65.2

* The NMOS width sets when gp crosses the pull-up threshold against gn of the
* other leg. The legs float on C0 until both diagonal switches conduct, so
* this pair is timed to within about 20 ps at every corner. Set on the drawn
* predriver and legs, where 48 gave a 40 ps lead at ff_cold.
XPC1 gp     p2     vss vss sky130_fd_pr__nfet_g5v0d10v5 w=36  l=0.5 nf=4 ad=10.8 as=10.8 pd=42 ps=42
XPC2 gp     p2     vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=160 l=0.5 nf=8 ad=48   as=48   pd=170 ps=170

* ----------------------------------------------------------------------------
* Pull-down chain
* ----------------------------------------------------------------------------
* n1 = not((dn or brake) and en_n and gp_off), dn next to the output
XNA1 n1     dn     na1 vss sky130_fd_pr__nfet_g5v0d10v5 w=12  l=0.5 ad=7.2  as=7.2  pd=25.2  ps=25.2
XNA2 n1     brake  na1 vss sky130_fd_pr__nfet_g5v0d10v5 w=12  l=0.5 ad=7.2  as=7.2  pd=25.2  ps=25.2
XNA3 na1    en_n   na2 vss sky130_fd_pr__nfet_g5v0d10v5 w=12  l=0.5 ad=7.2  as=7.2  pd=25.2  ps=25.2
XNA4 na2    gp_off vss vss sky130_fd_pr__nfet_g5v0d10v5 w=12  l=0.5 ad=7.2  as=7.2  pd=25.2  ps=25.2
XNA5 na3    brake  vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=16  l=0.5 ad=9.6  as=9.6  pd=33.2  ps=33.2
XNA6 n1     dn     na3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=16  l=0.5 ad=9.6  as=9.6  pd=33.2  ps=33.2
XNA7 n1     en_n   vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2   l=0.5 ad=1.2  as=1.2  pd=5.2   ps=5.2
XNA8 n1     gp_off vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2   l=0.5 ad=1.2  as=1.2  pd=5.2   ps=5.2

XNB1 n2     n1     vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6   l=0.5 ad=3.6  as=3.6  pd=13.2  ps=13.2
XNB2 n2     n1     vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8   l=0.5 ad=4.8  as=4.8  pd=17.2  ps=17.2

XNC1 n3     n2     vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10  l=0.5 ad=6    as=6    pd=21.2  ps=21.2
XNC2 n3     n2     vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=24  l=0.5 ad=14.4 as=14.4 pd=49.2  ps=49.2

XND1 gn     n3     vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40  l=0.5 nf=4 ad=12   as=12   pd=46 ps=46
XND2 gn     n3     vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=40  l=0.5 nf=4 ad=12   as=12   pd=46 ps=46

.ends predriver
