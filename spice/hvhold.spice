* ============================================================================
* hvhold.spice                 vdd-present and power-down hold for vddh
* ============================================================================

.subckt hvhold en_n_b bleed holdp regen vfl vddh vdd vss

* ----------------------------------------------------------------------------
* Power-down decode
* ----------------------------------------------------------------------------
* pd shows as en_n_b high with bleed high. bleed is a vddl-level line, which
* cannot turn a PMOS at vdd off, so it pulls x up through a long leaker, as in
* the control shifter, and the keeper holds x while en_n_b is high in test mode.
XMNE x     en_n_b mid vss sky130_fd_pr__nfet_g5v0d10v5 w=4    l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ with XMNB, about 10 times the keeper
XMNB mid   bleed  vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4    l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gate at 1.62 V
XMPE x     en_n_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPK x     xb     vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1   ad=0.12 as=0.12 pd=1.42 ps=1.42 $ keeper, W/L 0.42

XMLP1  x      bleed leak1  vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ sixteen in series act as one 0.42/320 device
XMLP2  leak1  bleed leak2  vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMLP3  leak2  bleed leak3  vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMLP4  leak3  bleed leak4  vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMLP5  leak4  bleed leak5  vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMLP6  leak5  bleed leak6  vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMLP7  leak6  bleed leak7  vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMLP8  leak7  bleed leak8  vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMLP9  leak8  bleed leak9  vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMLP10 leak9  bleed leak10 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMLP11 leak10 bleed leak11 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMLP12 leak11 bleed leak12 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMLP13 leak12 bleed leak13 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMLP14 leak13 bleed leak14 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMLP15 leak14 bleed leak15 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMLP16 leak15 bleed vdd    vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* vdd level
* ----------------------------------------------------------------------------
* The regulator tracks vdd down to about 1 V, which would release the hold
* while the 5 V logic is still undefined. low stays high until vdd exceeds
* about two PMOS and one NMOS thresholds, 2.5 to 3.6 V over the corners.
* Both branches turn off with x, so pd leaves them without current.
XMVD1 vdet1  vdet1 vdd    vdd   sky130_fd_pr__pfet_g5v0d10v5 w=2    l=1   ad=0.58 as=0.58 pd=4.58 ps=4.58
XMVD2 vdet   vdet  vdet1  vdet1 sky130_fd_pr__pfet_g5v0d10v5 w=2    l=1   ad=0.58 as=0.58 pd=4.58 ps=4.58
XMVL1 vdet   x     vload  vss   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 0.42/40 in all
XMVL2 vload  x     vss    vss   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20  ad=0.12 as=0.12 pd=1.42 ps=1.42
XMVN  low    vdet  vss    vss   sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMVP1 low    xb    lowp   vdd   sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 0.42/40 in all, weak against XMVN
XMVP2 lowp   xb    vdd    vdd   sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20  ad=0.12 as=0.12 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* regen
* ----------------------------------------------------------------------------
XMI1N xb    x     vss   vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI1P xb    x     vdd   vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR1N regen xb    vss   vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives three switch gates in the regulator
XMR2N regen low   vss   vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR1P rmid  xb    vdd   vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR2P regen low   rmid  vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ----------------------------------------------------------------------------
* Hold latch
* ----------------------------------------------------------------------------
* vfl itself tells whether the regulator runs, so the hold needs no supply but
* vddh. While vfl sits vdd below vddh, XMPH holds holdp at vddh. With regen
* low the regulator stops sinking and its bleed lifts vfl. Once XMPH is weaker
* than the lower divider, holdp falls and XMPV ties vfl to vddh. The bleed's
* time constant sets the entry, 50 to 110 us after pd or the loss of vdd.
XMPH holdp vfl   vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPV vfl   holdp vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=4    l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ beats the follower until regen passes about 2 V

* ----------------------------------------------------------------------------
* holdp divider
* ----------------------------------------------------------------------------
* Four diodes above holdp and five below, each in its own n-well, put holdp
* 4.4 V below vddh in hold at 10 V and 3.6 V below at 8 V, with 1.1 V a
* diode at most. While the regulator runs, XMNS lets the lower stack see no
* more than vfl less a threshold, so it draws next to nothing.
XDU1 upper1 upper1 vddh   vddh   sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDU2 upper2 upper2 upper1 upper1 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDU3 upper3 upper3 upper2 upper2 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDU4 holdp  holdp  upper3 upper3 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42

XMNS holdp  vfl    divtop divtop sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ own isolated p-well
XDL1 lower1 lower1 divtop divtop sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDL2 lower2 lower2 lower1 lower1 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDL3 lower3 lower3 lower2 lower2 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDL4 lower4 lower4 lower3 lower3 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDL5 vss    vss    lower4 lower4 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends hvhold
