# shadrv design notes

Each entry is a failure met while designing, with its cause and its fix. Figures are from
schematic runs of `signoff sim signoff/shadrv.toml BENCH --corner CORNER`.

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

**Power-down at the motional peak still rings.** pd turns all four output devices off, so pd
asserted in the middle of a 40 kHz burst releases the transducer with its motional current at
its peak. `make pdpeak` (tt) counts 12 crossings of +0.8 vdd, with the outputs clamped at
-0.66 V and vdd + 0.89 V and 0.69 mA through the drain junctions. This is open. One way out
is to leave the current-limited bleeds on in power-down: they draw nothing from vdd, and they
would carry the ring-down with a few hundred millivolts across them.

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

## 8 Crossings outside the locked corners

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
the sense comparator at ff, 125 C, 5.5 V and at ss, 125 C, 5.5 V by the sense bench. Resistors
were not crossed against transistors, because the corners tie the resistor models to the process.
