# shadrv design notes

Each entry is a failure met while designing, with its cause and its fix. Figures are from runs
of `signoff sim signoff/shadrv.toml BENCH --corner CORNER`, on the schematic unless an entry
names the extracted core.

## 1 Non-overlap generator

**Non-overlap too short.** The first delay line used L = 4 um stages and gave 7.7 ns at tt and
4.6 ns at ff_cold, against at least 7 ns at ff_cold. The stage delay grows roughly with L squared,
so the two long stages went to L = 6 um: 15.8 ns at tt and 9.2 ns at ff_cold (bench nop).

## 2 Level shifters

**lsctl leaker beyond the model range.** A single leaker PMOS of L = 40 um, then 100 um, stopped
ngspice with "could not find a valid modelname", because the kit's pfet_g5v0d10v5 bins end at
L = 20 um. The leaker is a series stack of L = 20 um devices instead.

**lsctl leaker current.** One 0.42/20 leaker drew 1.48 uA at tt against 0.2 uA. Twelve in series
still drew 0.236 uA at ff_cold, because the PMOS is stronger cold. Sixteen in series give 0.177 uA
at worst (bench lsctl).

**Slow shifter output parted a diagonal's gates.** With the predrivers attached, each shifter
output carries about 100 fF of first-stage gates, and the latch's 0.42 um PMOS gave it a slow
rising edge. The NAND3 of the pull-up chain and the compound gate of the pull-down chain switch at
different input levels, so the slow edge turned into a timing offset between a leg's pull-down
and the other leg's pull-up. The floating leg was pushed 0.48 V below ground at every edge (bench
burst, tt, 300 kHz). Both latch nodes now drive a two-inverter buffer, and the excursion fell to
0.05 V.

## 3 Output stage

**Legs pushed past a rail at every edge.** With the diagonal gates about 70 ps apart, the outputs
went 1.45 V above vdd (stage bench, tt), because while the legs float their common-mode
capacitance is only about 3 pF. Timing alone could not hold the rail at every corner: moving one
predriver width swung the result to -0.7 V. Each output now carries 50 pF of MIM capacitance to
vss, and the remaining excursion is under 0.1 V.

**Drift during dead time.** The outputs drifted 0.27 V during the dead time through the Miller
capacitance of the 1800 um PMOS. The same 50 pF cures it.

**Skew of -1 ns at ss_hot.** With a 600 um NMOS the pull-up branch was slightly stronger and the
common mode sat 25 mV high. A 650 um NMOS brought the skew spread across corners from
-0.98 to -0.17 ns to -0.12 to +0.36 ns (stage bench).

## 4 Burst end

**Brake pushed the held leg below ground.** A burst ends with outp low, outn high and C0 charged
to vdd. The first bleed was a 385 Ohm resistor path on leg B while leg A held low, with the brake
half a clock later. At 300 kHz the motional current kept about 1 V across the bleed for most of
that half clock, and outn was still at 0.69 V when the brake shorted both legs, so outp went to
-0.29 V (bench burst, tt).

**Swapping the pull-downs made it worse.** Holding leg B strong and moving leg A onto its bleed
for the next half clock put the whole remaining C0 voltage on the weak leg: -0.59 V at 300 kHz.
That sequence was dropped.

**Fix: a current-limited bleed.** The bleed is now a 70 um g5v0d10v5 NMOS whose gate is driven
from vddl, so it saturates. It drains C0 at no more than about 14 mA (ff_cold, 1.98 V), which keeps
the held leg above -0.3 V, but carries the few milliamps of motional current with well under
0.3 V across it. The lowest output over the burst, its brake and 0.8 ms of ring-down is now
-0.12 V at ff_cold and -0.10 V at tt, at both frequencies (bench burst).

**Power-down at the motional peak rang between the junctions.** pd turns all four output devices
off, so pd asserted in the middle of a 40 kHz burst released the transducer with its motional
current at its peak. The pdpeak bench (pd a quarter period into the eighth cycle, record 0.5 ms
on) counted 12 crossings of +0.8 vdd at every corner, with the outputs clamped at -0.53 to -0.73 V
and vdd + 0.74 to 1.00 V and up to 2.0 mA through the drain junctions (ss_hot), on the schematic
core.

**Attempt 1: bleeds on in power-down.** The logic now holds both bleeds on while pd is asserted
and test is not. The output devices keep both of their power-down paths. With the 70 um bleed
and its gate at vddl, ff_cold gave 8 crossings but a low leg of -0.43 V. After pd the high leg
drains C0 through its saturated bleed, and that current returns through the low leg's bleed in
reverse. The forward bleed saturates and the reverse one carries the same current, so the
reverse drop follows the gate overdrive, not the width. Single-device sweeps gave 0.42 to 0.52 V
in reverse at every corner with the gate at vddl, and longer channels (L = 0.8 to 4 um) only cut
the current.

**Fix: replica-biased bleed.** A 0.35/90 res_high_po from the bleed line feeds a diode-connected
1/1 g5v0d10v5 replica, which holds the bleed's gate a little above threshold. The bleed is
1000/1 (20 fingers of 50 um), so the small overdrive still gives 6.3 to 14.7 mA forward at Vds = vdd
(5.3 to 13.9 mA before) with 0.11 to 0.17 V in reverse. L = 1 um because at 0.5 um barrier
lowering kept the reverse drop near 0.2 V at any bias. The replica draws 5 to 10 uA a leg from
vddl while the bleed is on, and nothing from vdd. After pd the outputs now stay within -0.117 V
and vdd + 0.056 V at every corner with 8 crossings (rows pd_peak_low and pd_peak_high), and the
lowest output over a burst and its brake improved from -0.12 V to -0.06 V, because the held leg
carries less drain current.

**Step collapse after pd.** With both legs held within millivolts of ground and the clock running
on, ngspice stopped with "Timestep too small" at a clock edge after pd (tt and ff_cold). Of the
options tried (finer maximum step, reltol, itl4, chgtol, rshunt, gmin, abstol), a current
tolerance of 100 pA cleared every corner, and the pdpeak deck sets it. No figure depends on
currents that small.

## 5 Sense comparator

**Window and hysteresis.** The first cut (tap at 16/20, feedback as strong as the input pair)
had about 30 % hysteresis and a rising threshold of 73 to 76 % of vdd. Feedback of W/L 1/4
overshot to 5 to 7.6 %. Feedback at W = 1 um, L = 2 um, a wider NMOS stack and the tap at 14/16
give 44 to 57 % thresholds and about 10 % hysteresis at every corner (bench sense).

**Divider under 1 MOhm at the low resistor corner.** Segments of l = 70 um gave 0.969 MOhm at
ff_cold. They are l = 80 um now, 1.10 MOhm at ff_cold.

## 6 Control logic

**Unknown outputs at time 0.** rst_n held low from its declaration gives no falling edge, so the
asynchronous clear never fired. d_cosim behaves the same way: an input that never changes reads 0
in the logic, even when its source sits at 1.8 V. The benches therefore toggle the clear once,
and pd, when a bench holds it high, rises once after time 0.

**A missing compiled model does not fail d_cosim.** Icarus reports that it cannot open the file,
and the run goes on with dead outputs or hangs. `make test` builds it before any bench, and the
burst bench then counts zero cycles, which fails.

**Sequencer flops unknown until the first edge.** With pd and test set by declaration
initialisers, the sequencer's clear was low from time 0 with no edge, and Icarus left its flops
unknown until the first clock edge. The testbench now sets them in its initial block. Silicon
clears by level, and in the d_cosim runs sig is unknown only until the first falling edge, which
touches no bridge input.

**Restart near a clock edge.** Synthesis recoded the burst machine one-hot, so a release of the
sequencer's clear near a rising edge could not rely on a one-bit change of the step register. A
`started` flop, the only one whose input differs from its cleared value at release, now gates the
first step. It costs one clock.

**Reset glitch.** A clear drops both flops of a double-edge pair at once, and their XOR could pulse
for the skew between the two. rst_n now gates the requests and enable_p and forces the brake, as pd
and test did already. The claim is that the mask closes on a shorter path than clear, flop and
XOR. The flow now times it on every run (flow/figures.tcl, figure mask_margin_ns): for each
asserting edge of pd, test and rst_n and each output that it forces, the slowest path through the
mask to the forced level against the fastest path through a cleared flop to the opposite level,
both read at the input of the output's port buffer with the 5 % derates on. On the routed netlist
with listen added (`make flow`, 2026-12-23) the least margin is 0.369 ns (pd rising to req_a, fast
corner). An earlier figure of 0.076 ns was taken by a method that was not recorded, so the two are
not compared.

**Slow corner of the cells.** At 1.6 V the sky130hd cells are slower cold than hot on this netlist
(setup slack 5.91 ns at ss_n40C_1v60 against 6.58 ns at ss_100C_1v60 on one routed design). The
flow therefore repairs at ss_n40C_1v60, which is also the project's ss_cold within 20 mV, and the
timing session also times ss_100C_1v60. The kit has no 125 C or 1.98 V view, and the 5 % derate
covers the difference.

**Output delays ate the budget.** set_output_delay made the logic's outputs clocked endpoints, and
the 45 to 55 % duty-cycle uncertainty then came off their 10 ns budget (-42 ns slack). The outputs
feed the analog blocks and the tester, which take them without a clock, so they carry
set_max_delay alone.

## 7 Benches

**Fixed small time step.** The burst bench with a 2 ns step took 9.5 minutes for one run at
300 kHz, because ngspice caps its step at the print step. Every deck now sets its own maximum
step (a fiftieth of a clock period in the burst bench), and that run takes about 80 s.

**Lost step at the brake.** The burst bench at ss_cold, 40 kHz, stopped at the brake with
"Timestep too small" on outp under the trapezoidal rule. Every bench now runs with
method=gear, which passed that case in 36 s. Skew with gear agrees with the fine-step figures of
the stage bench within 0.05 ns.

**Rail excursion from a long step.** The edge bench at ff_cold printed a 0.33 V dip of outp at the
start of a rising edge with a 20 ns maximum step, 0.41 V with 5 ns and 0.06 V with 2 ns. A long
step misplaces the two gates of a diagonal, which are timed to tens of picoseconds. The drive deck
(swing, edge, supply) now steps at most 2 ns and takes under a minute. The skew figures moved by
under 0.015 ns between their own step and 2 ns at ss_cold and ff_cold, so the skew bench keeps
its longer step.

**Numerical noise read as mismatch.** The first coredelay runs, 30 samples at tt on the
schematic core, gave a channel delay difference of 1.16 ns at 3 sigma on the rising edge,
against 1 ns. Enlarging the delay-line devices four times, then the stage after the line, and
adding two inverters to sharpen the delayed edge each moved it by less than the sample noise.
Node-by-node crossing times of one sample against the nominal run showed shifts of 300 ps at a
short inverter whose threshold had moved by a few millivolts. The same sample with a 20 ps
maximum step gave 0.04 ns in place of 0.48 ns, and the nominal delay itself moved by 0.8 ns.
The default tolerance lets the step choice on the slow delay-line ramps shift a crossing by
hundreds of picoseconds, which the samples read as mismatch. With reltol=1e-4 the runs take the
same time, and the rising-edge difference is 0.28 ns at 3 sigma on the schematic and 0.33 ns
on the extracted core at tt. signoff/core.toml sets that tolerance, and the circuit was left as
it was.

**Rail excursion from the default tolerance.** At ff, 125 C, 5.5 V with high poly, the drive deck
printed 0.75 V of rail excursion at one edge and 0.007 V at later identical edges. A 0.5 ns step
gave 0.009 V, and reltol=1e-4 at the 2 ns step gave 0.005 V in 54 s against 34 s. The drive deck
now sets reltol=1e-4.

**Logic bench too slow.** The first logicbench ran 40 kHz bursts and 0.8 ms ring-downs through
the model and took 6 min 51 s, because the model advances about 11 us of simulated time a
second while the transducer rings. Burst framing does not depend on the burst frequency, and the
transistor burst rows cover 40 kHz, so the bench now runs the 300 kHz load with windows of ten
clocks (7.5 s).

**Peak supply current of the ramp bench.** The ramp bench's peak vdd current at ff_cold read
413 mA with the first logic and 470 mA after the sequencer went in, and 413 mA again for the
same deck with the KLU solver (`signoff sim signoff/shadrv.toml ramp --corner ff_cold`, both
solvers). The peak is the normal edge current into C0, a spike of a few nanoseconds whose
sampled top depends on the time steps. No row judges it, and the overlap row reads 0 ns in every
case. The ramp run itself takes 16 to 17 minutes at ff_cold with either solver, so it sets the
length of `signoff run`, and `make signoff` runs the other configurations beside it at low
priority.

**Operating point through the transient fallback.** 4 of the 240 skew runs (ff_cold sample 20
and ss_cold sample 4, both frequencies) reached their operating point only through ngspice's
transient fallback, which can leave a latch between its states. A .nodeset of the core's ports
and labelled nets alone still left two fallbacks at ss_cold (samples 5 and 8). The whole-circuit
decks now also set the top level's own nets (control-shifter outputs, the four gates, and in the
open-loop decks outp, outn and the sense outputs) from the initial levels: leg A low and leg B
high in open loop, everything off in closed loop, where every logic output is low at the
operating point. With 30 samples at 300 kHz no ss_cold or ff_cold run falls back, and the skew
moved by at most 13 ps a sample (`signoff sim signoff/shadrv.toml skew --corner ff_cold` and
`ss_cold`, `--at fburst=300e3`). At ff_cold the direct solution still fails and dynamic gmin
stepping completes it.

**Device probes in the whole-circuit decks.** The burst and pdpeak decks summed the output
devices' drain-junction currents by name, which the extraction renumbers. They now save only
pins, and the junction bench (one leg, devices off, out swept from -0.4 V to vdd + 0.4 V through
1 Ohm) gives the pin current at tt: -0.57 uA at -0.3 V, -0.039 uA at -0.2 V and 0.0074 uA at
vdd + 0.3 V, on the schematic leg.

## 8 Drawn core

The core (both nop_cell and both ls) is drawn by layout/core.py as one flat cell in three stacked
sections: the delay line (line2, line3 and the delayed stage), the rest of the 1.8 V logic, and
the 5 V shifters. Every matched device of a channel is split into two equal halves. The lower
half of each section holds one half of each device of both channels, a beside b, and the upper
half is its mirror about the section's centre rail with a and b exchanged, so every device forms
an a b / b a cross-quad and both channels' copies share one centroid. Each net's two halves are
joined by a pair of met2 links of equal length, and channel a takes the left link of every other
net. Rows end in tied-off dummies, and a text on layer 236/0 names each gate half for the
centroid test (tests/test_centroid.py), which reads the gates from poly and diffusion in the GDS.
Every offset is 0.0 nm in x and y for the 32 matched devices.

The first drawing of the core placed channel B as channel A turned 180 degrees about the cell
centre. That is point symmetry, so the two channels' centroids were about 7 um apart for the
delay-line devices and 26 um for the shifter pull-downs. The entries below up to the cross-quad
paragraph were met on that drawing (1073.8 um2, 143.4 fF, 64 devices).

**Gate pads notched the poly.** A 0.27 x 0.33 gate pad joined to its gates by a 0.15 bar left
0.005 um notches (poly.2 in both decks). The bar is now as tall as the pad. The same cause gave
li.3 faults at the dummies' tie bars.

**5 V gate pads against source contacts.** Pads on the first 5 V track sat 0.12 um from the li of
a source column's contacts (li.3). The 5 V tracks and the 5 V p row moved down by 0.1 um.

**Overlapping rail contacts.** Rail contacts placed from each channel's own end did not coincide
on the shared vddl rail once channel B was turned, and overlapping squares read as long contacts
(ct.1_b). They are now placed symmetrically about the centre.

**Port labels off metal.** A loop variable reused a name and put four port labels off metal,
which LVS reported as ports missing their gates. The labels of the inner nets delayed_a/b and
phase18_a/b, on metal in the top cell, add no ports.

**Field poly on the delay-line nodes.** The first layout ran the L = 6 um gates' full width across
the routing band (150.1 fF in all). The long gates now leave the diffusion by a 0.5 um stem
(143.4 fF), and line1 and line2 carry 3.6 and 3.5 fF of wiring.

The drawn core adds about 1.6 ns of non-overlap at tt (rising request-to-phase delay 17.60 ns
extracted against 16.02 ns for the schematic with its estimated wire loads, both at
reltol=1e-4).

**Cross-quad redraw.** Devices at the minimum width cannot be halved, so XMNR, XMNA, XMNB, XMN1
and XMND4 became two 0.65 um halves at L = 0.3 (1.3/0.3, the same W/L), XMND1 two 0.42/0.3 halves,
and the latch loads XMP1 and XMP2 0.84/1.0. The long delay NMOS XMND2 and XMND3 are split in
length into series 0.42/3 halves, and the NOR pull-up into two separate stacks, because netgen
merges parallel halves but not series ones. The first cut kept the long-channel stages in the
1.8 V row, which was then twice as wide as the 5 V row (2341 um2, 331.6 fF), so the delay line
moved into a mirrored section of its own (1878 um2). Rows aligned at the rail side ran long stems
from short islands to the band; aligning them at the band side took the wiring from 306.9 to
283.9 fF. Links of one net's a and b halves at 0.5 um pitch coupled 3.3 to 3.6 fF to each other,
and a 1.0 um pitch cut that (279.6 fF). Links pushed into the vss and vddl straps at the cell
edge (m2.2 and LVS shorts) and rail contacts outside their tap's li (li.6) were fixed by
reserving the strap positions and drawing rails from each tap's own extent.

**Systematic channel offset of the cross-quad.** The first full run passed its rows but showed a
mean channel difference of -0.157 ns at tt and -0.246 ns at ss_cold (worst -0.755 ns), because
the extracted couplings of a and b differ where their links lie at different x. Averaging every
a/b coupling pair in the extracted netlist took the nominal difference from +0.118 to -0.002 ns,
so the couplings were the cause. Link pairs kept 2 um from other links gave +0.119 / +0.179 ns
(tt / ss_cold), links spanning whole halves +0.123 / +0.186 ns, and links kept off drain columns
+0.104 / +0.165 ns at 2163 um2, dropped for its area. The long link of line3 alone moved the
offset by 0.27 / 0.45 ns, so the delayed stage moved into the delay section, where line3 stays
local (+0.029 / +0.076 ns), and the side that channel a takes alternates from net to net
(+0.030 / +0.051 ns).

**Cost of the cross-quad.** The core grew from 1073.8 to 1996.0 um2 and from 143.4 to 281.6 fF
of wiring, and the delay-line nodes carry about three times their old wiring (line2 12.0 fF
against 3.5 fF, line3 7.3 against 1.3 fF). The non-overlap grew by about 27 % (16.65 to 21.10 ns
at tt, 10.22 to 12.59 ns at ff_cold, bench nop), and the channel rows' 3 sigma with it, because
mismatch in ns scales with the delay. The kit's mismatch model has no gradient term, so the
common centroid's benefit shows in no row and only its wiring does. Channel rows after the redraw
and the high-threshold PMOS (`signoff run signoff/core.toml`, extracted core, mean / 3 sigma):
rising -0.000 / 0.314 ns at tt, -0.001 / 0.628 ns at ss_cold and +0.002 / 0.187 ns at ff_cold,
falling within 0.082 ns, against 1 ns.
In the clean-clone CI run of the commit that set the bench's 1.8 V pin drivers back to standard
threshold, the only change to the coredelay deck since, the same rows read +0.010 / 0.367 ns at
tt, +0.045 / 0.738 ns at ss_cold and +0.009 / 0.215 ns at ff_cold, falling within 0.097 ns. The
two drivers that feed req_a and req_b are kit devices with mismatch of their own, so the rows
carry their difference too.

## 9 Crossings outside the locked corners

The whole-circuit benches were run once, outside CI, at the two supply crossings that the
specification's ranges allow beyond the locked corners, each with five mismatch samples:

    signoff sim signoff/shadrv.toml deadtime edge skew burst --corner ff_cold \
        --at temp=125 --at vdd=4.5 --at vddl=1.62 --at fburst=300e3 --samples 5
    signoff sim signoff/shadrv.toml deadtime edge skew burst --corner ss_cold \
        --at vdd=5.5 --at vddl=1.98 --at fburst=300e3 --samples 5

Nothing failed. Fast, hot and at low supply: 8 cycles, skew within 0.33 ns, dead time 19.4 ns,
swing 8.82 Vpp, rail excursion 0.16 V, lowest output -0.08 V. Slow and cold at high supply:
8 cycles, skew within 0.09 ns, dead time 11.8 ns, swing 10.77 Vpp, rail excursion 0.03 V. The
shifters were checked at ss, -40 C, 5.5 V and 1.62 V by the lsflip bench (a row of its own), and
the sense comparator at ff, 125 C, 5.5 V and at ss, 125 C, 5.5 V by the sense bench. 
The kit's resistor and capacitor corners were then run against the opposite transistor corner:
ss devices with res and cap low, and ff devices with res and cap high, each at -40 and 125 C, at
4.5 V with 1.62 V and at 5.5 V with 1.98 V. `make crossings` runs them from sweeps/passives.toml,
which CI does not run. The figures below are from the schematic core with its estimated wire
loads and the 70 um bleed of that time, nominal (no mismatch), from `make crossings` on
2026-12-23. Skew is the worse of 40 and 300 kHz, and the burst figures the worse of the two
frequencies. Sense gives the rising and falling thresholds, the hysteresis and the divider.

| crossing | swing (Vpp) | edge (ns) | ivdd (mA) | rail excursion (V) | skew (ns) | cycles | lowest / highest less vdd (V) | sense | dead time (ns) |
|---|---|---|---|---|---|---|---|---|---|
| ss, low RC, -40 C, 4.5 V | 8.847 | 61.6 | 7.31 | 0.107 | +0.31 / -0.31 | 8, 8 | -0.064 / 0.108 | 2.54 / 2.04 V, 11.3 %, 1.03 MOhm | 18.3 |
| ss, low RC, 125 C, 4.5 V | 8.812 | 76.4 | 7.26 | 0.173 | -0.24 / +0.24 | 8, 8 | -0.070 / 0.123 | 2.53 / 2.12 V, 9.1 %, 1.13 MOhm | 24.9 |
| ff, high RC, -40 C, 4.5 V | 8.810 | 76.6 | 7.29 | 0.018 | +0.20 / -0.20 | 8, 8 | -0.092 / 0.026 | 2.54 / 2.00 V, 12.0 %, 1.48 MOhm | 13.7 |
| ff, high RC, 125 C, 4.5 V | 8.770 | 93.2 | 7.30 | 0.043 | -0.16 / +0.16 | 8, 8 | -0.100 / 0.030 | 2.53 / 2.10 V, 9.4 %, 1.61 MOhm | 19.4 |
| ss, low RC, -40 C, 5.5 V | 10.816 | 60.5 | 8.94 | 0.089 | +0.005 / -0.005 | 8, 8 | -0.108 / 0.094 | 2.97 / 2.46 V, 9.4 %, 1.03 MOhm | 11.8 |
| ss, low RC, 125 C, 5.5 V | 10.776 | 74.3 | 8.92 | 0.199 | -0.53 / +0.54 | 8, 8 | -0.112 / 0.104 | 3.02 / 2.59 V, 7.8 %, 1.13 MOhm | 18.1 |
| ff, high RC, -40 C, 5.5 V | 10.770 | 75.8 | 8.96 | 0.031 | -0.06 / +0.06 | 8, 8 | -0.143 / 0.019 | 2.98 / 2.42 V, 10.2 %, 1.48 MOhm | 9.00 |
| ff, high RC, 125 C, 5.5 V | 10.723 | 91.5 | 8.90 | 0.751, see below | -0.39 / +0.41 | 8, 8 | -0.150 / 0.017 | 3.02 / 2.56 V, 8.3 %, 1.61 MOhm | 14.2 |

Every block works at every crossing and every figure is within its row but one. The rail
excursion at ff, high RC, 125 C, 5.5 V read 0.751 V at one edge and 0.007 V at later identical
edges, which is the tolerance effect of section 7. With the drive deck's reltol=1e-4 and the
extracted core it reads 0.0017 V there and 0.089 V at ss, low RC, 125 C, 5.5 V
(`signoff sim sweeps/passives.toml edge --corner ff_rhigh_hot_hv,ss_rlow_hot_hv`). The sense
thresholds stay between 2.0 and 3.0 V with 7.8 to 12 % hysteresis, and a floating high leg
(100 pF on at least 1.03 MOhm) stays above 0.9 vdd for about 10 us, so a 1 MHz test clock can
still tell a floating leg from a driven one. Skew is from single nominal runs, not the rows'
3 sigma of 30 samples.

## 10 Model

The model (model/shadrv_model.sv) takes every delay, edge, resistance and threshold from the
block runs of the model bench at the same corner: the extracted core probed at its labelled inner
nets, one predriver, one half-bridge (DC sweep for the branch resistance, AC run for the leg
capacitance) and the sense comparator. Figures are from `signoff sim signoff/shadrv.toml model`.

**Inverted phase sources.** The first predriver deck drove up and dn inverted, because the 5 V
phase driver in the deck is two inverters, not one. Found from the signs of the first figures and
fixed before any was used.

**A pull-up on with its pull-down.** The first half-bridge sweep had the pull-down's gate high in
the pull-up run. Fixed.

**Expressions in control-section tran lines.** ngspice does not evaluate braced expressions in a
`tran` command inside .control. The decks use a .tran line and `run`.

**Every step at the finest size.** The stepper reset to its 0.1 ns step at every wake, because a
wake timed to the coarse step was taken for a ramp corner. The results were right and five times
slower. Only ramp corners reset the step now.

**vvp out of memory.** A ramp corner a rounding error after the current time gave a zero-length
wait in a loop. Corners closer than 1 ps now count as reached.

**Diagonal split by a clamp.** A half-bridge delay from gate to half current is slightly negative
on turn-on (-0.04 to -0.06 ns). Clamping it to the gate time put 21 ps between a diagonal's two
devices and 0.15 V of rail excursion in a closed-loop run against 0.05 V on transistors. The
predriver and half-bridge delays are now added before the ramp is placed (0.009 V).

**Step size.** The model steps 0.1 ns at every ramp corner and grows 10 % a step up to 5 ns.
Against a 0.01 ns step the leg crossings move by at most 0.007 ns, and a 0.5 ns start moves them
0.3 ns (0.7 %), which would eat much of the 5 % budget at ff_cold.

**Sampled harmonics.** The first long-burst analysis sampled the model on a fixed grid of 2048
points a period and read the second harmonic at -89 dB with symmetric parameters, because each
sample held the last model step. The record now keeps every step and the harmonics integrate it
piecewise linearly (floor below -170 dB). A 40-cycle window with 20 skipped still held the
transducer's start at 40 kHz (Q about 20), so the long bursts run 200 cycles and analyse the last
100.

**Skew cannot be applied as a delay.** Delaying one device of a diagonal by 0.5 ns moved both
legs' crossings by 0.27 ns and left the skew where it was, because the legs are tied by C0. The
long bursts apply the measured skew as a scale of leg A's branch resistance, found by secant
steps on the model's own skew.

**Lost step in the whole-circuit run at ss_cold.** With the switched bleed and the legs
extracted, the model bench's whole-circuit run at ss_cold stopped with "Timestep too small" on
vlogic at 5.33 us, the second rising clock edge at 300 kHz, while outp sat at 6 mV and jumped by
about 1 mV between steps of 1e-23 s (clean-clone CI of the commit that modelled the switched
bleed). The default reltol, reltol 2e-4, or trapezoidal integration each ran through; gear of
order 2 did not. The deck keeps reltol 1e-4 and takes a current tolerance of 100 pA, as the
pdpeak deck does. Against the default tolerance, the trapezoidal rule and reltol 2e-4 the four
leg delays moved by at most 0.05 ns, and `signoff sim signoff/shadrv.toml model` reads 0.46,
0.38, 0.36 and 0.48 % at tt, ss_cold, ss_hot and ff_cold.

## 11 Drawn output leg

layout/halfbridge.py draws one leg (163,287 um2, 407.0 x 401.2 um, most of it the ballast). The
output devices have 50 um fingers with each gate barred in poly at both ends, 36 for the PMOS in
three sub-arrays and 13 for the NMOS, each region in a tap ring with tap columns between the PMOS
sub-arrays (LU.2). Drains strap upwards and sources downwards on stacked met1 and met2 columns.
Each ballast branch is eight parallel 50/112 generic-poly segments, the PMOS branch above the
centre line and the NMOS branch mirrored below, and the output sheet is met4. One 158 x 158 um
MIM is centred over both devices. Both gates are fed from the middle of the left side through a
stub whose width scales with the gate width, so both see the same feed RC. The leg passes
`signoff run signoff/halfbridge.toml` (both DRC decks, LVS, pex and the branch ratio row).

**Off-grid gate stub.** The scaled PMOS gate stub was 2.2154 um wide (m1 off grid), and is now
rounded to 0.01 um.

**No via2 under the MIM.** Magic refuses via2 under the MIM (capm.8), so the vss bus runs out
past both sides of it to tabs of the bottom plate.

**Supply-ramp run past its time-out.** Magic's netlist has one transistor a finger, 71 a leg.
With both legs simulated from it the ff_cold ramp run did not finish in its 20 minutes, and took
26.5 minutes with more time (1575 s of CPU). layout/merge.py merges the parallel fingers of
Magic's netlist, keeping every extracted capacitor, into 5 transistors a leg, and the whole
circuit signs off on that netlist (`extracted` on the half-bridge's cell). The ramp run then took
17.9 minutes (1059 s), against 18.8 minutes with schematic legs on the same day, so its time-out
is now 30 minutes.

**What the extraction changed.** Figures with both legs extracted beside schematic legs, from
`signoff sim` on a copy of the configuration with the half-bridge's layout key: rail excursion at
ff_cold 0.034 V against 0.056 V, swing at ss_hot 8.767 Vpp on both, edge at ss_hot 95.00 against
94.85 ns, diagonal lead at ff_cold 20.1 against 25.3 ps. The extraction is capacitance only.
The metal straps add 0.23 Ohm to the pull-up branch and 0.29 Ohm to the pull-down branch (0.46
and 0.52 Ohm with the ballast terminals and diffusion contacts), worked out by hand from the
drawn geometry and the kit's sheet resistances, which costs the swing about 0.007 V a branch.
A finger's gate is about 4.8 kOhm end to end and 0.40 kOhm effective for the mean delay, about
30 ps of finger delay at tt and the same within about 1 % for both devices.

**Mean skew with the drawn legs.** In the clean-clone CI run with both legs extracted the skew
is mostly a mean per corner (rising -0.16, +0.20, -0.55 and -0.29 ns at tt, ss_cold, ss_hot and
ff_cold, falling the same with the opposite sign) with 3 sigma of 0.06 to 0.13 ns about it, where
the sign-off run before the legs and the cross-quad were drawn had means within 0.37 ns.
Opposite signs on the two edges are what a common mode away from vdd/2 at the crossing gives.
The skew bench's cm_rise_v of sample 1 at 300 kHz sits 5.8, -6.4, 13.8 and 14.2 mV from vdd/2 at
the four corners, and the sign of the mean follows it at every corner, about 0.02 to 0.04 ns a
millivolt. At the three corners of the block row the branch ratio (0.996, 1.006 and 0.991,
pull-up over pull-down) points the same way. The finger counts and the ballast split were not
varied to move it. The worst bound, 0.68 ns, is within the specification's 5 ns and its 2 ns stretch.

**Current density.** The only current-density rules under the kit's folder are in the
sky130_fd_sc_hd technology LEF, in its LAYER sections, at 90 C junction temperature: 2.8 mA/um
average and 6.1 mA/um rms for met1 and met2, 6.8 and 14.9 mA/um for met3 and met4, and 0.36,
0.29 and 0.48 mA a cut for mcon, via and via2/via3. No rule for li, licon or poly is given there,
so the poly ballast has no kit rule, and the kit gives no peak rule at all. At the 0.42 A edge
peak (ff_cold) the narrowest strap (1.1 um of met2 at an NMOS column) carries 29 mA/um peak, an
estimated 2.0 mA/um rms and 0.28 mA/um average, the vdd bus 18, 1.3 and 0.17 mA/um, and the
ballast 1.05 mA/um peak. The rms figures are estimates from 8 mA of supply current at 300 kHz
(about 13 nC an edge), not simulated.

## 12 Power-down current

**Replica current in power-down.** pd holds both bleeds on, and each bleed's replica reference
drew from vddl for as long as pd was high: 13.9 uA at tt and 27 C, and 18.9 uA at tt with
125 C, 5.5 V and 1.98 V (bench pdtotal, vdd and vddl together, pin drivers on a supply of their own), more than
the IP draws idle. A hold device with its gate at vddl alone cannot replace the bleed, because
after pd the high leg drains C0 through it saturated and the low leg carries the same current in
reverse. Its reverse drop is then about 0.41 of the gate overdrive whatever the width, 0.45 to
0.6 V at the corners, against the -0.3 V row.

**Attempt 1: foot switch on the replica.** A 2/0.5 g5v0d10v5 NMOS in the replica's source, gated
by the leg's own output, keeps the replica only while the leg is above about 0.7 V. The high leg
drains C0 with the replica's current limit, and a leg near ground has its bleed's gate at the
bleed line's logic level, fully on, with no static current. pdpeak then read -0.106 V worst
(ff_cold, -0.117 V before) and the burst rows -0.058 V (ss_hot, 300 kHz). pdtotal fell from
18.9 to 2.12 uA at tt, 125 C, and read 14.1 uA at ff, 125 C: the replica drew nothing, and the
rest was leakage of 1.8 V PMOS at L = 0.15 (36.7 nA/um at tt and 206 nA/um at ff, 125 C, 1.98 V,
single-device runs).

**Attempt 2: the logic's output cells as the kit's cells.** The 1.8 V drivers that stand in for
the logic's output cells used pfet_01v8, while the kit's sky130_fd_sc_hd cells use pfet_01v8_hvt
(0.057 and 0.96 nA/um at the same points). With high-threshold PMOS in those stand-ins pdtotal
read 0.565 uA at tt and 3.08 uA at ff, 125 C, now the core's leakage. The same change in the
bench's own pin drivers made the clock's edge at the logic's input so slow at low vddl that the
ss_cold supply-ramp run stepped back past a co-simulation event ("time reversal in Icarus Shim
VPI", which voids the run, at 240 us and 850 us). The pin drivers, which are on a supply of their
own and outside the IP, therefore keep standard-threshold PMOS (drv18), and only the logic's
output stand-ins are high-threshold (drv18_hvt). A 300 us cut of the ramp run at ss_cold showed
the errors with high-threshold pin drivers and none without.

**Fix: high-threshold PMOS in the core.** Every short 1.8 V PMOS of the core is pfet_01v8_hvt,
drawn with the hvtp implant 0.18 um beyond the p-diffusion (hvtp.3). The L = 6 delay-line PMOS
keep the standard threshold, because at that length they leak about 40 times less than a
0.15 um device of the same width, and their strength sets the non-overlap. The core's own vddl
current in power-down fell from 0.386 to 0.0017 uA at tt and from 3.17 to 0.032 uA at ff
(125 C), and pdtotal reads 0.102 uA at tt, 0.279 uA at ff_cold and 0.049 uA at ss_hot (all at
125 C, 5.5 V, 1.98 V). The non-overlap grew by 0.26 ns at tt.

**Model of the switched bleed.** The model bench's DC sweep of the bleed is no longer a
saturating sink. Near ground the leg's own bleed is fully driven (114 mS at tt), the current
rises to about 43 mA at 0.6 V, and once the foot switch closes above about 0.9 V it falls to the
replica's 7.5 mA, so the bench stopped with "the bleed sweep is not a saturating sink". A first
model blended the hold line and the saturation line by a logistic share of the switch, fitted to
the sweep. Around the model, the logic bench then read -0.318 V on a leg after pd at 300 kHz,
because the blend let the draining leg pass 40 mA at 0.7 V. In a drain the gate is still at the
replica's level when the leg passes that range, because XRB takes about 0.4 us to lift it, so
the transistors show no such current. The model now keeps its saturating sink and takes the knee
as the saturation current over the hold conductance, so the slope near ground is the fully driven
hold's. The logic bench passes, and delay_error_pct reads 0.60 % at tt.

## 13 Listen and active damping

**Damping with an exact phase jump.** The first damp bench skipped one rising edge of the 40 kHz
clock, an exact 180-degree jump, and swept the length of the inverted drive. About 190 uA of
motional current survived every length (damp bench, tt, schematic predriver, maximum step 500 ns).
A drive with the long half lengthened by 0.83 us and the stop edge 83.1 us after the skipped edge
then read 8 uA on that step, which did not resolve the ring; on a resolved step the same drive
leaves 131 uA, and the drive is set again there (section 18). At 300 kHz an exact jump and 3.7 us
of drive serve.

**Open transducer without a DC path.** The listen bench compares the echo at outp with the same
transducer alone. At ff_cold the lone transducer had no DC path, the operating point fell back to
the transient method and settled with outp held low. 1 GOhm to ground, far above C0's 4 kOhm at
40 kHz, gives it one.

**Pin current from a current sweep.** A 3000-point current sweep of outp took about 4 minutes a
corner and jumped to a wrong solution near 0.85 V. A 5-point voltage sweep through a resistor
switched in with alter takes 5 to 16 s.

**Pin current in listen at 125 C (open).** With outp 0.2 V below ground in listen, leg A's
650/0.5 output NMOS and its 1000/1 bleed, both with their gates at 0 V, conduct from vss in
subthreshold: 3.68 uA at ss_hot for the whole IP against 1 uA (listen bench), 0.15 to 0.19 uA at
the other corners. The drain junctions add almost nothing. Three attempts on the leg's junction
bench at ss_hot (schematic leg):

| attempt | change | current at -0.2 V |
|---|---|---|
| 1 | leg as drawn | 3.54 uA |
| 2 | bleed at 500/1 with twice the replica current (XRB l = 45) | 2.49 uA |
| 3 | bleed left out, output NMOS alone | 1.43 uA |

The output NMOS alone exceeds the limit, and its width is set by the branch balance, so no size of
the leg's devices reaches 1 uA. The row stays open. A bias that holds outp a few hundred
millivolts above ground in listen would keep a 0.2 V echo out of that region (0.028 uA at +0.2 V
at ss_hot), but it moves the level that leg A settles to after its release. Through the 200 kOhm
or more that the row allows at 0.2 V, C0 and the hold (1.05 nF) charge with a time constant of at
least 0.21 ms, longer than the damped blind time (132 us at 40 kHz), so such a bias needs leg A
brought to that level at the release as well. It is left for a later version, and the three
attempts are the row's out-of-reach records.

## 14 Predriver, sense comparator and control shifter drawn

**The drawn predriver moved the diagonal.** With the predriver extracted, the lead of a diagonal's
PMOS over its NMOS at ff_cold rose from 20.1 to 39.9 ps against 30 ps, and the rail excursion from
0.034 to 0.098 V, because gn rises more steeply than gp falls on the extracted gate nets. The last
stage's gate-discharge NMOS XPC1 was swept at ff_cold (deadtime and edge benches, every block
extracted):

| XPC1 | lead | rail excursion |
|---|---|---|
| 48 um | 39.9 ps | 0.098 V |
| 44 um | 35.0 ps | 0.044 V |
| 38 um | 25.5 ps | 0.009 V |
| 36 um | 21.7 ps | 0.029 V |
| 32 um | 12.4 ps | 0.110 V |

XPC1 is 36 um. The lead read 1 V from each rail then reads 25.8 ps at tt and 31.9 ps at ss_cold,
where the row is not judged and the excursion is 0.005 V.

**Supply-ramp run near its time-out.** With every block extracted the deck holds 234 transistors
as before but 580 capacitors in place of 328, and the ramp run at ff_cold took 22.2 to 26.6
minutes against the 30-minute limit of one run. The ramp bench is now two records of the same
slopes: part 1 takes vddl down over 0.5 ms, part 2 drops it in 50 us, brings it up over 0.5 ms,
drops it in 50 us and takes vdd down and up. Part 2 adds one fast fall of vddl with the clock
running, which the single record also had before its vdd ramp. With every block extracted (`signoff
sim signoff/shadrv.toml ramp --corner ss_cold,ff_cold --at part=1,2 -j 4`, 2026-12-23) the four runs
took 15.3 minutes of wall time together, and both parts read 0 ns of overlap at both corners. The
peak vdd current, the edge current into C0, reads 417.7 and 408.2 mA at ff_cold (417.7 mA in the
single record) and 264.1 and 258.8 mA at ss_cold (263 mA in the single record of the last CI run,
with fewer blocks extracted).

**Layout code shared among the small blocks.** The predriver, the sense comparator and the
control shifter are each an NMOS row and a mirrored PMOS row with one met1 track a net in a channel
between them. The row and channel code lives in layout/predriver.py, which the other two scripts
import.

## 15 Model of the damped ring

**The model's ring after the damped 40 kHz burst.** With the damp bench's first drive (long half
lengthened by 0.83 us, stop edge 83.1 us after the skipped edge) the model left about 0.3 V of
ring at outp after the damped 40 kHz burst, which did not settle within 0.1 V in its record, at
every corner (`make longburst`, 2026-12-23), while the transistors on the damp bench's 500 ns step
read 132.2 us. The model was right: on a step that resolves the ring the transistors left 131 uA
and did not settle either (section 18). With the drive set again (jump 0.24 us, stop edge
83.16 us) the model reads 132.9 us damped at every corner, with 12.6 to 20.1 mV at outp after
the release, as the transistors do (`make longburst` with the reports of the clean-clone CI run
of e20d8cc, 2026-12-24). Its braked blind times (837.5 us at 40 kHz, 111.6 to 111.7 us at
300 kHz) and its damped 300 kHz figure (17.0 us) match the damp bench.

## 16 CI time

**CPU time past its budget.** The first clean-clone run of `.ci/run` with every block extracted
and the listen and damping rows (commit 389c9d4, eight cores, 2026-12-23) took 2619 s of wall
time and 14450 s of CPU time, against 7720 s for the previous version pinned to two cores. The
new rows add the damp bench (8 runs of 72 clocks each, the longest piece of new work), the listen
bench and the gate-drive row, and every whole-circuit run grew with the extracted predriver,
sense comparators and control shifters (580 capacitors in place of 328). Two cuts keep every
figure as it was. The skew record ends a tenth of a period after the second cycle's falling edge
(1.6 periods in place of 2.3), and the gate-drive record 0.3 us after its last edge. The listen
fault, which reran four damp runs, is caught on the logic bench instead. A fault run there
showed that on transistors the early release makes the damp bench's blind time unmeasurable, so
the damp run gives no figure at all.

**Ramp records cut to the levels that matter.** The supply-ramp record was the longest run (a
full part 1 at ff_cold took 715 s of CPU on an idle core, 2026-12-24) and set CI's wall time,
because it spent half of its time switching the bridge at full vddl, as a burst does. On the
full records of the clean-clone run of f6ae1d9 the gate delays start to stretch below about
1.6 V and the bridge stops switching at 1.17 V (ss_cold) and 1.04 V (ff_cold). The cut record
(cut = 1, the default) keeps every ramp's slope and its phase against the clock, and shortens
only the stretches with vddl at or above 1.5 V, by whole clock periods, to about 20 us of
switching. The two records agree cycle by cycle (ss_cold part 1: every period's current peak
within 0.01 mA) until the last three cycles before the bridge stops, where the logic's failure
depends on the step sequence:

| corner, record | full (CI run of f6ae1d9) | cut (signoff sim, 2026-12-24) |
|---|---|---|
| ss_cold, part 1 | 0 ns overlap, 264.1 mA | 0 ns, 258.8 mA |
| ss_cold, part 2 | 0 ns, 258.8 mA | 0 ns, 258.8 mA |
| ff_cold, part 1 | 0 ns, 417.7 mA | 0 ns, 416.2 mA |
| ff_cold, part 2 | 0 ns, 408.2 mA | 0 ns, 408.2 mA |

The four cut runs took 1683 s of CPU together (493 s of wall time on four cores). `make rampfull`
runs both records.

**Ring-down record at 300 kHz.** The burst bench ran 0.8 ms past the burst at both frequencies,
five decay times at 40 kHz but 285 at 300 kHz, where the tail held most of the record's points.
At 300 kHz it now runs 0.15 ms, fifty decay times and past the 32-clock brake hold; the figures
at tt are unchanged (8 cycles, -0.0516182 V, 0.0103076 V) and the run took 89 s of CPU. The core's
channel-delay record ends 0.1 us after its second falling request in place of 2 us, with the same
figures on two mismatch samples at tt and 13 % less CPU.

With the three cuts the clean-clone run of commit daae32d, pinned to two cores with an empty HOME
(2026-12-24), took 4920 s of wall time and 9795 s of CPU time, with every row's figure as in the
eight-core run of f6ae1d9 (2440 s of wall time and 13670 s of CPU time on eight cores).

## 17 Higher-voltage stage, first cut

shadrv_hv (spice/shadrv_hv.spice) puts the legs on vddh (8.0 to 10.0 V) behind the drawn core and
control shifters of shadrv. Each pull-up gate swings between vddh and vfl = vddh - vdd, made by
flreg and collapsed to vddh by hvhold while vdd is absent or pd is asserted. The pull-up request
crosses into the floating domain through hvls, and the pull-down request passes its replica lsrep,
so both gates of a diagonal pass one latch flip. Every block is a schematic. The configurations in
sweeps/ (hv_supply, hv_gate, hv_leg and shadrv_hv) are run by hand and carry no rows yet; CI does
not run them.

The whole stage was run with its logic and the drawn core at every corner and both ends of vddh
(`signoff sim sweeps/shadrv_hv.toml deadtime_hv burst_hv --corner tt,ss_cold,ss_hot,ff_cold --at
vddh=8,10`, 2026-12-24, schematic of the new blocks, core extracted). The lead is the diagonal's
pull-up over its pull-down, each gate 1 V from its off rail.

| corner | vddh | cycles at 300 kHz | lowest output | highest output less vddh | lead | least dead time |
|---|---|---|---|---|---|---|
| tt | 8.0 V | 8 | -0.081 V | 0.002 V | -4.9 ps | 19.2 ns |
| tt | 10.0 V | 8 | -0.089 V | 0.002 V | 25.2 ps | 19.1 ns |
| ss_cold | 8.0 V | 8 | -0.058 V | 0.001 V | 6.1 ps | 24.8 ns |
| ss_cold | 10.0 V | 8 | -0.081 V | 0 V | 44.7 ps | 24.9 ns |
| ss_hot | 8.0 V | 8 | -0.083 V | 0.000 V | -3.7 ps | 33.0 ns |
| ss_hot | 10.0 V | 8 | -0.096 V | 0 V | 38.8 ps | 33.0 ns |
| ff_cold | 8.0 V | 8 | -0.082 V | 0.004 V | -5.8 ps | 11.3 ns |
| ff_cold | 10.0 V | 8 | -0.087 V | 0.003 V | 17.1 ps | 11.2 ns |

At tt with vddh 10 V the 40 kHz burst also gives 8 cycles (-0.087 V, 0.005 V). The differential
swing is 19.97 Vpp at 300 kHz and 20.00 Vpp at 40 kHz, vddh draws 16.7 mA over a 300 kHz cycle
(3.8 mA at 40 kHz) and 0.049 mA idle, and vddh - vfl stays 4.903 to 5.007 V against vdd 5.0 V
(`signoff sim sweeps/shadrv_hv.toml burst_hv --corner tt --at fburst=40000,300000`).

**Pull-up winning the edge at 10 V.** With the 5 V leg's 650 um NMOS the whole stage went 0.375 V
past vddh at every falling edge of a leg at tt, although both gates switched within 25 ps of each
other. At 10 V both switches start an edge in saturation, where the 1800 um PMOS gives 0.52 A and
the 650 um NMOS 0.39 A, so the floating leg followed the other leg's pull-up through C0 until its
own NMOS caught up. At 5 V the devices are in triode and the ballast sets the split. The NMOS went
to 800 um with the pull-down ballast at 116 um a segment: 0.002 V at tt, branch split 1.026 to
1.032 (750 um with 112 um segments gave the same excursion and a split of 1.041 to 1.045).

**Impact ionisation in the kit's NMOS.** A saturated g5v0d10v5 NMOS with more than about 6 V
across it conducts 1.4 to 7 times its channel current (6 to 10 V) in the kit's model, into its
body. The first bleed, two 1000/1 devices straight on the leg, sank 358 mA at tt with out at
10 V. A cascode at vdd keeps the bleed under about 5 V: 30 mA at out = 10 V and 17.4 mA at
mid-swing (bleed_hv). The output NMOS itself carries about 0.1 A of body current at a falling
10 V edge, which its guard ring must collect.

**Foot switch at 10 V.** The bleed's foot switch of shadrv has its gate on out. It now takes out
through a pass device at vdd, with 0.7 MOhm to vss for when vdd is absent (res_high_po at
0.35 um is about 1 kOhm/um; the first 350 um gave 0.35 MOhm, not 2).

**hvls start-up and regeneration.** The first latch regenerated 4.5 ns after its input and hovered
near mid-swing, because its PMOS and the off-side keepers fought the write; the latch PMOS went to
0.6/0.5 and the keepers to 0.42/2. With the cascode bodies tied to their sources (at vddh the latch
did not flip) the latch landed on at start-up, so a 5 x 5 um MIM from out_b to vfl makes it land
off while vfl forms. Static current is leakage only (0.15 nA to 35 nA from vddh, at most 0.54 nA at
vfl, hvls bench).

**gp_off stuck low.** The keeper of the gp state shifted down (0.42/4) beat its sink (0.42/16), so
gn never switched; two 0.42/20 in series fixed it.

**Lead across vddh.** hvls keeps more headroom at 10 V, and the first floating stage tripped 26 ps
later at 8 V than at 10 V at tt (gatedrive_hv, ideal supplies); a PMOS-heavy first stage cut that
to 18 ps. On the whole stage the lead still moves by 30 to 40 ps from 8 to 10 V.

**Regulator.** A reference current (vdd - Vgs)/R through a long diode is mirrored through an equal
resistor and a copy of the diode from vddh, so ref = vddh - vdd with the Vgs terms cancelled, and a
PMOS follower sinks vfl onto it. The first mirror (L = 4) left +0.07 V at tt, because the copy's
drain sat 2.6 V above the diode's; L = 16 gives +0.005 V. With regen low the off-state diodes still
added up to a threshold on the follower (0.19 uA), so a foot switch cuts its path (about 1 nA).
Over vddh 8 and 10 V, vdd 4.5 and 5.5 V and the four corners (flreg bench, 25 pC edges at 300 kHz)
vddh - vfl - vdd stays -0.169 to +0.024 V, with 24.7 to 42.3 uA from vddh.

**Hold.** The hold engages when the regulator stops and its bleed lifts vfl, 48 to 108 us after pd
or the loss of vdd, and releases at vdd 2.5 to 3.6 V (hvhold bench). A first version with no vdd
threshold released at about 1.1 V. Its own vddh current is at most 0.05 uA in every state.

**Open.** These are measured on block benches and stay open for the rows of the stage:

| finding | figure | bench |
|---|---|---|
| gate-source past 5.5 V for tens of picoseconds at ff_cold (floating nodes overshoot their rails); shadrv's predriver does the same at vdd 5.5 V | 5.58 to 5.63 V | hvls, gatedrive_hv |
| the bleed's cascode and pass device with out forced 0.3 V below ground at ff_cold | 5.80 V | ratings_hv |
| the output PMOS off at 10 V drain-source (one leg exceeds the 2 uA power-down row) | 7.4 to 9.7 uA | operating point of the device alone |
| gp with 1 nF to ground while vddh ramps up with vdd absent | lags vddh by 5.1 to 6.9 V | hvhold |
| the bleed at out = vddh, 10 V | 26.7 to 34.4 mA against twice shadrv's 6.3 to 14.7 mA | bleed_hv |

**Benches for the rows of the stage.** Whole-stage benches for most rows of the stage exist in
sweeps/ (hv_rows_drive, hv_rows_power and hv_rows_ramps), run by hand on 2026-12-24, schematic
blocks with the core and control shifters extracted. Most were run with 50 fF on the node
between the gp state sense's two keepers (last paragraph of this section), which the schematic no
longer has. They are not rows of signoff yet.

| bench | row | figure | met |
|---|---|---|---|
| drive_hv | swing at vddh 8.0 V, 300 kHz | 15.58 to 15.73 Vpp (15.3) | yes |
| drive_hv | edge | 63.1 to 102.7 ns (150) | yes |
| drive_hv | vddh current at 10 V, 300 kHz, tt | 16.74 mA (34) | yes |
| drive_hv | excursion past a rail, every corner, both ends of vddh and both crossings | at most 0.027 V (0.3) | yes |
| vfl_hv | vddh - vfl - vdd, clock stopped in each phase and over a burst | at most 0.151 V (0.3) | yes |
| testmode_hv | signature bits in error, both ends of vddh | 0 | yes |
| skew_hv | skew, 4 samples only | 3 sigma bound -2.15 to +2.10 ns (5, stretch 2) | 5 ns yes, stretch no |
| pdpeak_hv | pd at the motional peak, 40 kHz | -0.132 V low, 0.006 V high (0.3) | yes |
| pdtotal_hv | power-down current, 125 C, 10 / 5.5 / 1.98 V | 15.3 to 20.2 uA (2) | no |
| ratings_stage_hv | gate-source, body-source, drain-source of the output path, burst, end and pd | 5.80 V (ff_cold), 4.92 V, 10.25 V (5.5, 5.5, 10.5) | no, gate-source at ff_cold |
| absent_hv | pull-up gate with vdd absent, pd low and high | within 22 uV of vddh, 0.11 uA, after 54 to 70 us | yes at the end |
| absent_hv | the same with vddl absent | regulator stays on, 28 to 45 uA from vddh (2) | no |
| ramp_hv | gate overlap, three orders of the supplies | 6.9 to 23.3 us at ss_cold, 17.1 us at ff_cold | no |

The skew is systematic: the falling leg crosses vddh/2 1.5 to 1.9 ns before the rising one, with
the common mode at the crossing 0.08 to 0.10 V below vddh/2.

**Power-down current.** The output PMOS, off with 10 V across it, leaks 7.4 to 9.7 uA in the
kit's model (8.3 uA at tt with out at 0 V, 0.87 uA at 2 V, 0.18 uA at 3 V), and in power-down the
bleeds hold both legs at ground. Four attempts on one leg and its sense comparator at 125 C: as
built 8.3 to 9.7 uA a leg; bleed off, the leg floats to 1.1 to 1.3 V and draws 2.3 to 2.6 uA
(foot-switch resistor and sense divider); with the divider opened as well 1.9 to 2.1 uA; with a
7 MOhm foot-switch resistor 0.43 to 0.73 uA a leg. A fix needs the sense divider cut in
power-down and the bleeds released once the motional energy has decayed.

**Supply ramps.** As vddh falls towards vdd + 1 V with vdd present, the regulator reaches its
floor, the floating swing shrinks and hvls can no longer write its latch (the cascode stops the
pulled node above the trip point). Leg A's latch froze on at vddh of about 4.7 V, its gate 1.05 to
1.38 V below vddh, while the gp state shifted down (which trips about 1.4 V below vddh) read it as
off, so the pull-down switched on under it: 6 mA from vddh at ss_cold, 20 mA at ff_cold. The hold
must also act while vddh - vdd is below about 2 V. With vddl absent and pd low the regulator keeps
running, so the hold needs vddl as an input too. Some ff_cold ramp records stop with "timestep
too small" just after vdd reaches 0 V with vddl up, which was not resolved.

**A node between two long keepers.** The gp state sense has two 0.42/20 PMOS in series as its
keeper. The node between them has almost no capacitance, and the kit's charge model put each fast
edge's channel charge on it: -62 V for 2 ns (tt, vddh 10 V), read as 67 V drain-source by the
ratings bench. Three changes were tried on the whole stage, and each stopped a different run with
"timestep too small": 50 fF of MIM on that node to vdd (or to vss) stopped continuous drive at
ff_cold with vdd 4.5 V and vddh 10 V; one 0.42/20 keeper stopped the same run; one 0.42/16 keeper
ran it (19.659 Vpp, 66.2 ns) but stopped the tt burst at vddh 10 V, with the output NMOS's source
named. The two keepers without a capacitor ran every whole-stage point tried, including that
crossing, and stay in the schematic; the ratings figures above were read with the 50 fF to vdd.

## 18 Damping drive on a resolved time step

**The 40 kHz cancellation was the step's error.** The damp bench ran its record with gear, the
default reltol and a maximum step of a fiftieth of the clock period (500 ns at 40 kHz, 0.13 rad
of the ring a step), and its drive had been set on that step. The bench now saves the current in
the load's Lm and prints ring_brake_ua and ring_damped_ua, the largest motional current over the
first whole ring period of the brake after each burst's last drive edge. With the old drive at
tt, 40 kHz, every block extracted (signoff sim, 2026-12-24):

| maximum step | ring_damped_ua | moved by halving the step above |
|---|---|---|
| period / 50, 500 ns | 9.72 uA | |
| period / 160, 156 ns | 117.3 uA | |
| period / 320, 78 ns | 128.1 uA | 8.4 % |
| period / 640, 39 ns | 130.9 uA | 2.2 % |
| period / 1280, 19.5 ns | 131.6 uA | 0.6 % |

On the 39 ns step, with the listen record lengthened to 20 clocks past the stop edge, the old
drive left 118.6 to 143.3 uA at the four corners. Leg A, released into it, peaked at 442 to
548 mV and kept an offset of about 0.2 V, which the sense divider (about 1 MOhm on C0) drains
over about a millisecond, so outp was still outside 0.1 V at the end of the record, 375 us after
the release: damp_blind_ratio at 40 kHz was missed at every corner (blind time above 507 us,
ratio above 0.6), and damp_output_low read -0.46 V with the stop edge 5 us later.

**Drive set again.** The residual ring after the brake, fitted as a decaying sinusoid, is a phasor
that jump moves by about 300 uA a microsecond and damping by about 30 uA a microsecond, in
another direction. Runs at tt, 40 kHz, maximum step period / 640 (signoff sim --at jump, damping,
2026-12-24):

| jump | damping | ring_damped_ua | blind ratio | what it was |
|---|---|---|---|---|
| 0.83 us | 83.1 us | 130.9 uA | above 0.6 | old drive |
| 1.33 us | 83.1 us | 244.2 uA | not settled | slope in jump |
| 0.83 us | 88.1 us | 240.5 uA | 0.485 | slope in damping |
| 0.38 us | 81.7 us | 40.0 uA | 0.177 (0.157 to 0.207 at the four corners) | first step |
| 0.48 us | 81.7 us | 58.3 uA | 0.376 | local slope |
| 0.38 us | 82.7 us | 29.4 uA | 0.158 | local slope |
| 0.08 us | 84.0 us | 33.6 uA | 0.233 | plane through four points |
| 0.24 us | 83.16 us | 3.47 uA | 0.1587 (every corner) | second step, kept |

A residual of 58 uA already missed the ratio, through the released leg's offset. The kept
drive is the same at every corner.

**The step that the drive needs.** On the kept drive halving the 39 ns step moved the residual at
tt by 18 % (3.47 to 2.94 uA). The bench's maximum step is now a period over 1280 at 40 kHz
(19.5 ns) and over 100 at 300 kHz (33 ns), where the drive does not null the ring and the first
period of the brake reads 324 to 365 uA. `make dampstep` (2026-12-24) ran every corner and both
frequencies at that step and at half of it: 8 of 8 cases moved by under 10 %, the most 4.18 %
(ff_cold, 40 kHz, 4.92 to 4.72 uA). At the bench's step the residual reads 2.94 uA at tt, 5.34 at
ss_cold, 7.68 at ss_hot and 4.92 at ff_cold, the blind time 132.89 to 132.91 us at 40 kHz, and
the largest swing after the release 11 to 21 mV. Each 40 kHz run took 7.7 to 9.4 minutes on eight
busy cores, against about 3 before.

The clean-clone CI run of e20d8cc, pinned to two cores with an empty HOME (2026-12-24), took
5874 s of wall time and 11695 s of CPU time, against 4920 s and 9795 s for daae32d; its damp runs
took 8.2 to 9.3 minutes each at 40 kHz and 3.0 to 3.8 at 300 kHz, and every damp figure equals
that of the `make dampstep` run at the bench's step.
