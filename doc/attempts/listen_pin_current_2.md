# listen_pin_current, attempt 2: a narrower bleed

Row: current into outp in listen at -0.2 V and +0.2 V, at most 1 uA.

Change, on a copy of spice/halfbridge.spice only: bleed XMB 1000/1 -> 500/1, with twice the
replica current (XRB l = 90 -> 45) so that it still sinks its current while the leg is high.

Run: the junction bench at ss_hot on the schematic leg, as in attempt 1; 2026-12-23.

Figure: 2.49 uA at -0.2 V. Not kept: the current falls with the bleed's width, but the output
NMOS is left.
