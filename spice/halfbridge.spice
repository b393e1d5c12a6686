* ============================================================================
* halfbridge.spice             ballasted output leg with bleed
* ============================================================================

.subckt halfbridge gp gn bleed out vdd vss

* ----------------------------------------------------------------------------
* Output switches
* ----------------------------------------------------------------------------
* Widths give equal triode resistance, 2.7 to 4.0 Ohm over the corners, well
* under the ballast, so the branch stays resistive at mid-swing.
* Fingers are 50 um wide with each gate barred at both ends, so the two
* devices extract as 49 transistors and both see the same finger RC.
XMP  drain_p gp    vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1800 l=0.5 nf=36 ad=900 as=1050 pd=1836 ps=2142
XMN  drain_n gn    vss vss sky130_fd_pr__nfet_g5v0d10v5 w=650  l=0.5 nf=13 ad=350 as=350  pd=714  ps=714

* ----------------------------------------------------------------------------
* Ballast
* ----------------------------------------------------------------------------
* One poly type in both branches, so the split tracks at every corner.
* 0.28 square of the 48 Ohm/sq poly, 13.5 Ohm at tt and 17 Ohm at ss_hot.
* The edge peak is about 0.42 A at ff_cold, 1 mA/um of width.
* Each branch is eight parallel 50 um segments, 400 um in all.
XRP1 drain_p out     sky130_fd_pr__res_generic_po w=50 l=112
XRP2 drain_p out     sky130_fd_pr__res_generic_po w=50 l=112
XRP3 drain_p out     sky130_fd_pr__res_generic_po w=50 l=112
XRP4 drain_p out     sky130_fd_pr__res_generic_po w=50 l=112
XRP5 drain_p out     sky130_fd_pr__res_generic_po w=50 l=112
XRP6 drain_p out     sky130_fd_pr__res_generic_po w=50 l=112
XRP7 drain_p out     sky130_fd_pr__res_generic_po w=50 l=112
XRP8 drain_p out     sky130_fd_pr__res_generic_po w=50 l=112
XRN1 out     drain_n sky130_fd_pr__res_generic_po w=50 l=112
XRN2 out     drain_n sky130_fd_pr__res_generic_po w=50 l=112
XRN3 out     drain_n sky130_fd_pr__res_generic_po w=50 l=112
XRN4 out     drain_n sky130_fd_pr__res_generic_po w=50 l=112
XRN5 out     drain_n sky130_fd_pr__res_generic_po w=50 l=112
XRN6 out     drain_n sky130_fd_pr__res_generic_po w=50 l=112
XRN7 out     drain_n sky130_fd_pr__res_generic_po w=50 l=112
XRN8 out     drain_n sky130_fd_pr__res_generic_po w=50 l=112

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
* bleed network settled
* While the leg is high, a replica fed from the bleed line holds the gate a
* little above threshold, so the device saturates at 6 to 15 mA when it drains
* C0 and the other leg's current returns through that leg's bleed with little
* drop. Once the leg is below about 0.7 V the foot switch opens the replica,
* and the gate rises to the bleed line's logic level through XRB. A held leg
* then draws no static current, and its fully driven bleed drops less in
* reverse. L = 1 keeps drain-induced barrier lowering from widening the gap
* between the two directions.
XRB  bleed bias vss  sky130_fd_pr__res_high_po w=0.35 l=90 $ 5 to 10 uA from vddl only while the leg is high
XMD  bias  bias foot vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS  foot  out  vss  vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a few mV in series with the replica
XMB  out   bias vss  vss sky130_fd_pr__nfet_g5v0d10v5 w=1000 l=1 nf=20 ad=500 as=600 pd=1020 ps=1224 $ 9.3 mA at tt, 6.3 mA at ss_hot, 14.7 mA at ff_cold

.ends halfbridge
