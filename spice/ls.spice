* ============================================================================
* ls.spice                     phase level shifter, 1.8 V to 5 V
* ============================================================================

.subckt ls in out outb vddl vdd vss

* input inverter
XMNI inb in  vss  vss  sky130_fd_pr__nfet_01v8     w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one 4/0.5 thick-oxide gate in under 0.3 ns
XMPI inb in  vddl vddl sky130_fd_pr__pfet_01v8_hvt w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS for equal edges; high Vt for power-down leakage

* pull-downs
XMN1 latchb in  vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4.0 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ W/L 8, over 9 times the PMOS, flips at 1.62 V gate against 5.5 V
XMN2 latch  inb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4.0 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror of XMN1

* cross-coupled loads
XMP1 latchb latch  vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=1.0 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ W/L 0.84, so the pull-down wins; twice L, so each half is the narrowest device
XMP2 latch  latchb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=1.0 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ mirror of XMP1

* output buffers
* The weak latch PMOS gives a slow rising edge, and the two predriver gates on
* out switch at different input levels, so a slow edge would part a diagonal's
* two gates in time. Both latch nodes get the same buffer to stay balanced.
XMB1N midb   latch  vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load on the latch
XMB1P midb   latch  vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.0 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB2N out    midb   vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6.0 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ about 100 fF of predriver input in 0.3 ns
XMB2P out    midb   vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=14  l=0.5 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ PMOS about 2.3 times the NMOS
XMC1N mid    latchb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of XMB1N
XMC1P mid    latchb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.0 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC2N outb   mid    vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6.0 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ mirror of XMB2N, drives only wire
XMC2P outb   mid    vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=14  l=0.5 ad=4.06 as=4.06 pd=28.58 ps=28.58

.ends ls
