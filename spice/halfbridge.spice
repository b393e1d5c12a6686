* ============================================================================
* halfbridge.spice             ballasted output leg with bleed
* ============================================================================

.subckt halfbridge gp gn bleed out vdd vss

* ----------------------------------------------------------------------------
* Output switches
* ----------------------------------------------------------------------------
* Widths give equal triode resistance, 2.7 to 4.0 Ohm over the corners, well
* under the ballast, so the branch stays resistive at mid-swing.
XMP  drain_p gp    vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1800 l=0.5 nf=180 ad=540 as=540 pd=1800 ps=1800
XMN  drain_n gn    vss vss sky130_fd_pr__nfet_g5v0d10v5 w=650  l=0.5 nf=65  ad=195 as=195 pd=650  ps=650

* ----------------------------------------------------------------------------
* Ballast
* ----------------------------------------------------------------------------
* One poly type in both branches, so the split tracks at every corner.
* 0.28 square of the 48 Ohm/sq poly, 13.5 Ohm at tt and 17 Ohm at ss_hot.
* The edge peak is about 0.42 A at ff_cold, 1 mA/um of width.
XRP  drain_p out   sky130_fd_pr__res_generic_po w=400 l=112
XRN  out     drain_n sky130_fd_pr__res_generic_po w=400 l=112

* ----------------------------------------------------------------------------
* Common-mode hold
* ----------------------------------------------------------------------------
* The legs float on C0 while a diagonal turns on, so a lead of a few tens of
* picoseconds of one gate pushes a leg past a rail. 50 pF of MIM to vss per
* leg, placed over the devices, keeps that under 0.1 V.
XCH  out     vss   sky130_fd_pr__cap_mim_m3_1 w=158 l=158

* ----------------------------------------------------------------------------
* Bleed
* ----------------------------------------------------------------------------
* Gate at vddl, so the device saturates. It drains C0 at no more than about
* 14 mA (fast, cold, 1.98 V), which keeps the held leg above -0.3 V, yet
* passes the few mA of motional current with under 0.3 V across it.
XMB  out bleed vss vss sky130_fd_pr__nfet_g5v0d10v5 w=70 l=0.5 nf=7 ad=20.3 as=20.3 pd=75.8 ps=75.8 $ 8.8 mA at tt, 5.2 mA at ss_hot

.ends halfbridge
