# listen_pin_current, attempt 1: the leg as drawn

Row: current into outp in listen at -0.2 V and +0.2 V, at most 1 uA.

Run: `signoff sim signoff/shadrv.toml junction --corner ss_hot --schematic`, the junction bench
(one leg, gp at vdd, gn and the bleed line at 0 V, out swept from -0.4 V to vdd + 0.4 V through
1 Ohm), read at -0.2 V; 2026-12-23.

Figure: 3.54 uA at -0.2 V (schematic leg). The whole IP on the listen bench, every block
extracted, reads 3.68 uA at ss_hot (clean-clone CI run of f6ae1d9).

Cause: with out below ground the 650/0.5 output NMOS and the 1000/1 bleed, both with their gates at
0 V, conduct from vss in subthreshold at 125 C; the drain junctions add almost nothing.
