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
* The gate is held a little above threshold by a replica fed from the bleed
* line, so the device saturates at 6 to 15 mA when it drains C0 and needs only
* about 0.15 V in reverse when the other leg's current returns through it in
* power-down. L = 1 keeps drain-induced barrier lowering from widening the gap
* between the two directions.
XRB  bleed bias vss sky130_fd_pr__res_high_po w=0.35 l=90 $ 5 to 10 uA from vddl while the bleed is on
XMD  bias  bias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB  out   bias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1000 l=1 nf=100 ad=290 as=290 pd=1058 ps=1058 $ 9.3 mA at tt, 6.3 mA at ss_hot, 14.7 mA at ff_cold

.ends halfbridge
