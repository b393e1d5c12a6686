* ============================================================================
* lsctl.spice                  control level shifter with power-up default
* ============================================================================

.subckt lsctl in out outb vddl vdd vss

* input inverter
XMNI inb in  vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ one 2/0.5 thick-oxide gate of load
XMPI inb in  vddl vddl sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twice the NMOS

* pull-downs
XMN1 outb in  vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2.0 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ W/L 4, about 10 times the PMOS
XMN2 out  inb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2.0 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror of XMN1

* cross-coupled loads
XMP1 outb out  vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.0 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ W/L 0.42, weak against the 1.62 V pull-down
XMP2 out  outb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.0 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ mirror of XMP1

* power-up leakers
* Without vddl both pull-downs are off. The PMOS stack lifts outb, and the NMOS
* leaker then pulls out low, so the latch settles with out at 0 V. The stack
* fights XMN1 while out is high, so it is sized for under 0.2 uA at every corner.
XMLP1  outb   vddl leak1  vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ sixteen in series act as one 0.42/320 device
XMLP2  leak1  vddl leak2  vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMLP3  leak2  vddl leak3  vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMLP4  leak3  vddl leak4  vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMLP5  leak4  vddl leak5  vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMLP6  leak5  vddl leak6  vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMLP7  leak6  vddl leak7  vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMLP8  leak7  vddl leak8  vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMLP9  leak8  vddl leak9  vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMLP10 leak9  vddl leak10 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMLP11 leak10 vddl leak11 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMLP12 leak11 vddl leak12 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMLP13 leak12 vddl leak13 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMLP14 leak13 vddl leak14 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMLP15 leak14 vddl leak15 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMLP16 leak15 vddl vdd    vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMLN out  outb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ off while out is high, so it draws nothing

.ends lsctl
