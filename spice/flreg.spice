* ============================================================================
* flreg.spice                  floating-rail regulator, vddh - vfl = vdd
* ============================================================================

.subckt flreg vddh vfl vdd regen vss

* ----------------------------------------------------------------------------
* Reference current
* ----------------------------------------------------------------------------
XR1  vdd  nref vss sky130_fd_pr__res_high_po w=0.35 l=410 $ 400 kOhm, about 8 uA at vdd 5 V
XMN1 nref nref src1 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long, so the copy barely moves with its drain
XMS1 src1 regen vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ a few mV at 8 uA

* ----------------------------------------------------------------------------
* Reference vddh - vdd
* ----------------------------------------------------------------------------
* The same current through an equal resistor and a copy of XMN1 sets ref
* exactly vdd below vddh. XMNF sits in its own isolated p-well.
XR2  vddh top  vss sky130_fd_pr__res_high_po w=0.35 l=410 $ matches XR1
XMNF top  top  ref ref sky130_fd_pr__nfet_g5v0d10v5 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cancels the Vgs of XMN1
XMPD gate gate ref ref sky130_fd_pr__pfet_g5v0d10v5 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ replica of half the follower, in weak inversion
XMN2 gate nref src2 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of XMN1
XMS2 src2 regen vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of XMS1

* ----------------------------------------------------------------------------
* Follower
* ----------------------------------------------------------------------------
XMPF sink gate vfl vfl sky130_fd_pr__pfet_g5v0d10v5 w=64 l=1 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ twice XMPD; the bleed and the load set its current

* With regen low the diodes above sit at leakage levels, yet they still add
* up to a threshold on the follower. The foot switch cuts its path instead.
XMSF sink regen vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ wide, so it adds little drop while the follower recovers an edge
XRB  vddh vfl  vss sky130_fd_pr__res_high_po w=0.35 l=205 $ 200 kOhm, 25 uA keeps the follower conducting

* While vfl slews down at start-up, the gate runs ahead of it. Three diodes
* hold the follower's gate-source voltage to 3.3 to 4.0 V.
XMC1 clamp1 clamp1 vfl    vfl    sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMC2 clamp2 clamp2 clamp1 clamp1 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMC3 gate   gate   clamp2 clamp2 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Reservoir
* ----------------------------------------------------------------------------
* Each pull-up gate edge dumps about 25 pC into vfl within nanoseconds.
* 200 pF keeps that step near 0.13 V while the follower catches up.
XCM1 vddh vfl sky130_fd_pr__cap_mim_m3_1 w=224 l=224
XCM2 vddh vfl sky130_fd_pr__cap_mim_m3_1 w=224 l=224

.ends flreg
