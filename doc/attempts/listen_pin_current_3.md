# listen_pin_current, attempt 3: no bleed at all

Row: current into outp in listen at -0.2 V and +0.2 V, at most 1 uA.

Change, on a copy of spice/halfbridge.spice only: the bleed XMB, its replica and foot switch left
out, so the output NMOS (650/0.5, set by the branch balance of the leg) is the only device on out
besides the pull-up.

Run: the junction bench at ss_hot on the schematic leg, as in attempt 1; 2026-12-23.

Figure: 1.43 uA at -0.2 V. The output NMOS alone is over 1 uA at 125 C, so no size of the leg's
devices meets the row. What is left is a bias that keeps outp above ground in listen. Through the
200 kOhm or more that the row allows at 0.2 V, C0 (1.05 nF) would take at least 0.2 ms to charge
to it, which the blind-time row does not leave (design notes, section 13).
