* ============================================================================
* sense.spice                  leg level sense on a divider
* ============================================================================

.subckt sense out sense vdd vddl vss

* ----------------------------------------------------------------------------
* Divider
* ----------------------------------------------------------------------------

* Sixteen equal segments of about 80 kOhm (1.29 MOhm typical, 1.10 MOhm at
* the low resistor corner) with the tap at 14/16 of out. Equal segments keep
* the ratio free of the head resistance and of the sheet corner.
XRT1  out  t1   vss sky130_fd_pr__res_high_po w=0.35 l=80
XRT2  t1   tap  vss sky130_fd_pr__res_high_po w=0.35 l=80
XRB1  tap  b1   vss sky130_fd_pr__res_high_po w=0.35 l=80
XRB2  b1   b2   vss sky130_fd_pr__res_high_po w=0.35 l=80
XRB3  b2   b3   vss sky130_fd_pr__res_high_po w=0.35 l=80
XRB4  b3   b4   vss sky130_fd_pr__res_high_po w=0.35 l=80
XRB5  b4   b5   vss sky130_fd_pr__res_high_po w=0.35 l=80
XRB6  b5   b6   vss sky130_fd_pr__res_high_po w=0.35 l=80
XRB7  b6   b7   vss sky130_fd_pr__res_high_po w=0.35 l=80
XRB8  b7   b8   vss sky130_fd_pr__res_high_po w=0.35 l=80
XRB9  b8   b9   vss sky130_fd_pr__res_high_po w=0.35 l=80
XRB10 b9   b10  vss sky130_fd_pr__res_high_po w=0.35 l=80
XRB11 b10  b11  vss sky130_fd_pr__res_high_po w=0.35 l=80
XRB12 b11  b12  vss sky130_fd_pr__res_high_po w=0.35 l=80
XRB13 b12  b13  vss sky130_fd_pr__res_high_po w=0.35 l=80
XRB14 b13  vss  vss sky130_fd_pr__res_high_po w=0.35 l=80

* ----------------------------------------------------------------------------
* Schmitt inverter on vdd
* ----------------------------------------------------------------------------

* input stacks, N/P strength puts the centre near 0.44 vdd at the tap
XMN1 nx    tap  vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=3 l=2   ad=0.87 as=0.87 pd=6.58 ps=6.58
XMN2 trip  tap  nx   vss  sky130_fd_pr__nfet_g5v0d10v5 w=3 l=1   ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP1 px    tap  vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2   ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2 trip  tap  px   vdd  sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1   ad=1.16 as=1.16 pd=8.58 ps=8.58

* feedback, weak for about 10 % of vdd hysteresis at out
XMN3 vdd   trip nx   vss  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2   ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP3 vss   trip px   vdd  sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2   ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Inverter back to vddl
* ----------------------------------------------------------------------------

* 5 V devices because the gate swings to vdd, wide PMOS for 1.62 V drive
XMN4 sense trip vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP4 sense trip vddl vddl sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

.ends sense
