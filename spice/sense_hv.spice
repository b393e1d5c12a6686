* ============================================================================
* sense_hv.spice               leg level sense on a divider for vddh
* ============================================================================

.subckt sense_hv out sense vdd vddl vss

* ----------------------------------------------------------------------------
* Divider
* ----------------------------------------------------------------------------
* Twenty equal segments of about 80 kOhm with the tap at 8/20 of out, so the
* tap stays under 4.5 V with the leg at 10.3 V. 1.38 MOhm at the low
* resistor corner, which keeps the test mode's decay slow.
XRT1  out  t1   vss sky130_fd_pr__res_high_po w=0.35 l=80
XRT2  t1   t2   vss sky130_fd_pr__res_high_po w=0.35 l=80
XRT3  t2   t3   vss sky130_fd_pr__res_high_po w=0.35 l=80
XRT4  t3   t4   vss sky130_fd_pr__res_high_po w=0.35 l=80
XRT5  t4   t5   vss sky130_fd_pr__res_high_po w=0.35 l=80
XRT6  t5   t6   vss sky130_fd_pr__res_high_po w=0.35 l=80
XRT7  t6   t7   vss sky130_fd_pr__res_high_po w=0.35 l=80
XRT8  t7   t8   vss sky130_fd_pr__res_high_po w=0.35 l=80
XRT9  t8   t9   vss sky130_fd_pr__res_high_po w=0.35 l=80
XRT10 t9   t10  vss sky130_fd_pr__res_high_po w=0.35 l=80
XRT11 t10  t11  vss sky130_fd_pr__res_high_po w=0.35 l=80
XRT12 t11  tap  vss sky130_fd_pr__res_high_po w=0.35 l=80
XRB1  tap  b1   vss sky130_fd_pr__res_high_po w=0.35 l=80
XRB2  b1   b2   vss sky130_fd_pr__res_high_po w=0.35 l=80
XRB3  b2   b3   vss sky130_fd_pr__res_high_po w=0.35 l=80
XRB4  b3   b4   vss sky130_fd_pr__res_high_po w=0.35 l=80
XRB5  b4   b5   vss sky130_fd_pr__res_high_po w=0.35 l=80
XRB6  b5   b6   vss sky130_fd_pr__res_high_po w=0.35 l=80
XRB7  b6   b7   vss sky130_fd_pr__res_high_po w=0.35 l=80
XRB8  b7   vss  vss sky130_fd_pr__res_high_po w=0.35 l=80

* ----------------------------------------------------------------------------
* Schmitt inverter on vdd
* ----------------------------------------------------------------------------
* The centre sits near 0.3 vdd at the tap, about 0.75 vdd at out, which
* keeps both thresholds inside 1.5 V to vddh - 1.5 V at vddh 8 V.

* input stacks, N six times as wide as P for the low centre
XMN1 nx    tap  vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=12 l=2   ad=3.48 as=3.48 pd=24.58 ps=24.58
XMN2 trip  tap  nx   vss  sky130_fd_pr__nfet_g5v0d10v5 w=12 l=1   ad=3.48 as=3.48 pd=24.58 ps=24.58
XMP1 px    tap  vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5 w=2  l=2   ad=0.58 as=0.58 pd=4.58  ps=4.58
XMP2 trip  tap  px   vdd  sky130_fd_pr__pfet_g5v0d10v5 w=2  l=1   ad=0.58 as=0.58 pd=4.58  ps=4.58

* feedback, weak for about 0.9 V of hysteresis at out
XMN3 vdd   trip nx   vss  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2   ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP3 vss   trip px   vdd  sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2   ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Inverter back to vddl
* ----------------------------------------------------------------------------
* 5 V devices because the gate swings to vdd, wide PMOS for 1.62 V drive
XMN4 sense trip vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP4 sense trip vddl vddl sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

.ends sense_hv
