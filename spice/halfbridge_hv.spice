* ============================================================================
* halfbridge_hv.spice          ballasted output leg on vddh with bleed
* ============================================================================

.subckt halfbridge_hv gp gn bleed out vddh vdd vss

* ----------------------------------------------------------------------------
* Output switches
* ----------------------------------------------------------------------------
* The devices of the 5 V leg. gp swings from vddh down to vddh - vdd and gn
* from vss up to vdd, so no gate sees more than vdd. Both drains take up to
* vddh + 0.3 V, inside the 10.5 V drain rating.
* Both switches start a 10 V edge in saturation, where the 5 V leg's 650 um
* NMOS gave 0.39 A against the PMOS's 0.52 A at tt. The floating leg then
* followed the pull-up 0.375 V past vddh on the whole stage. At 800 um the
* NMOS sinks 0.47 A and the excursion is 0.002 V.
* At the start of a falling 10 V edge the kit's model gives the NMOS about
* 0.1 A of impact-ionisation current into its body beside its channel
* current. The guard ring around it must collect that current.
XMP  drain_p gp    vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=1800 l=0.5 nf=36 ad=900 as=1050 pd=1836 ps=2142
XMN  drain_n gn    vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=800  l=0.5 nf=16 ad=430 as=430  pd=879  ps=879

* ----------------------------------------------------------------------------
* Ballast
* ----------------------------------------------------------------------------
* The 5 V leg's ballast at 116 um a segment, 4 um longer, with the wider NMOS
* keeping the branch split within 3 % of one.
* Both switches saturate at the start of a 10 V edge, so the peak is about
* 0.64 A at ff_cold (1.6 mA/um of ballast width), short of twice the 5 V leg's.
XRP1 drain_p out     sky130_fd_pr__res_generic_po w=50 l=116
XRP2 drain_p out     sky130_fd_pr__res_generic_po w=50 l=116
XRP3 drain_p out     sky130_fd_pr__res_generic_po w=50 l=116
XRP4 drain_p out     sky130_fd_pr__res_generic_po w=50 l=116
XRP5 drain_p out     sky130_fd_pr__res_generic_po w=50 l=116
XRP6 drain_p out     sky130_fd_pr__res_generic_po w=50 l=116
XRP7 drain_p out     sky130_fd_pr__res_generic_po w=50 l=116
XRP8 drain_p out     sky130_fd_pr__res_generic_po w=50 l=116
XRN1 out     drain_n sky130_fd_pr__res_generic_po w=50 l=116
XRN2 out     drain_n sky130_fd_pr__res_generic_po w=50 l=116
XRN3 out     drain_n sky130_fd_pr__res_generic_po w=50 l=116
XRN4 out     drain_n sky130_fd_pr__res_generic_po w=50 l=116
XRN5 out     drain_n sky130_fd_pr__res_generic_po w=50 l=116
XRN6 out     drain_n sky130_fd_pr__res_generic_po w=50 l=116
XRN7 out     drain_n sky130_fd_pr__res_generic_po w=50 l=116
XRN8 out     drain_n sky130_fd_pr__res_generic_po w=50 l=116

* ----------------------------------------------------------------------------
* Common-mode hold
* ----------------------------------------------------------------------------
* At 10 V the early device of a diagonal pushes a floating leg twice as fast
* as at 5 V. Two 177 um plates, about 125 pF a leg, are sized by hand for a
* lead of about 60 ps within the 0.3 V excursion.
XCH1 out     vss   sky130_fd_pr__cap_mim_m3_1 w=177 l=177
XCH2 out     vss   sky130_fd_pr__cap_mim_m3_1 w=177 l=177

* ----------------------------------------------------------------------------
* Bleed
* ----------------------------------------------------------------------------
* The replica limit of the 5 V leg with the main device and the replica twice
* as wide, so the burst-end drain removes twice the charge in half a clock.
* XRB is halved with the replica, so the gate charges about as fast as the
* 5 V leg's against twice the gate area.
XRB  bleed bias  vss  sky130_fd_pr__res_high_po w=0.35 l=45 $ from vddl only while the leg is high
XMD  bias  bias  foot vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS  foot  fsg   vss  vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a few mV in series with the replica
XMB1 casc  bias  vss  vss sky130_fd_pr__nfet_g5v0d10v5 w=1000 l=1 nf=20 ad=500 as=600 pd=1020 ps=1224 $ with XMB2 17, 12.6 and 24 mA at tt, ss_hot, ff_cold, mid-swing
XMB2 casc  bias  vss  vss sky130_fd_pr__nfet_g5v0d10v5 w=1000 l=1 nf=20 ad=500 as=600 pd=1020 ps=1224

* cascode
* In the kit's model a saturated g5v0d10v5 NMOS with more than about 6 V
* across it conducts several times its channel current (impact ionisation
* into its body network). The cascode at vdd keeps the bleed under about 5 V.
* The cascode itself still takes vddh - vdd plus a threshold, so at vddh 10 V
* the drain starts at about twice the limit and settles to it by mid-swing.
* Wide, so that it drops little in reverse when the held leg carries the
* other leg's current.
XMC  out   vdd   casc vss sky130_fd_pr__nfet_g5v0d10v5 w=1000 l=0.5 nf=20 ad=500 as=600 pd=1020 ps=1224

* foot switch gate
* The foot switch must not take the leg on its gate, which reaches vddh. A
* pass device at vdd hands it the leg's level up to about vdd less a
* threshold, and the resistor opens the foot switch while vdd is absent.
XMG  out   vdd   fsg  vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries only XRG's current
XRG  fsg   vss   vss  sky130_fd_pr__res_high_po w=0.35 l=700 $ about 0.7 MOhm, 5 uA while the leg is high

.ends halfbridge_hv
