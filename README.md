# shadrv

shadrv is a bridge-tied-load piezo transmit driver for SKY130. It takes 1.8 V burst logic to a
5 V differential drive on two half-bridges, leg A (outp) and leg B (outn), for an ultrasonic
ranging transducer at 40 to 300 kHz. Its main figure is the skew between the legs, kept within
5 ns so that the transducer sees no DC or even-order drive. Both edges of a transition start
from one level-shifter event, the two diagonals are identical by construction, and every output
branch is held resistive by matched poly ballast, so the legs' common mode at the crossing stays
within 15 mV of vdd/2 at every corner. Between bursts it can hand leg A to an echo receiver
(listen), and the burst clock can drive the transducer's ring out before that (active damping).

## 1 Block diagram

```
           1.8 V domain                            |  5 V domain
clk    -+                      req_a               |
en     -+--[ shadrv_ctrl ]----------[ nop_cell A ]-+--[ ls A ]---+--> leg A pull-up, leg B pull-down
pd     -+   (SystemVerilog) \ req_b [ nop_cell B ]-+--[ ls B ]---+--> leg B pull-up, leg A pull-down
test   -+                    \        cross-coupled |
rst_n  -+                     +-- enable_p, enable_n, brake --[ lsctl x3 ]--> gated first stages
listen -+                     +-- bleed (vddl level) ----------------------> bleed devices
damped -+                                          |  [ predriver A ]--[ halfbridge A ]--outp
sense_a, sense_b <---------------------------------+--[ predriver B ]--[ halfbridge B ]--outn
                              [ sense A ], [ sense B ] on outp, outn
```

The non-overlap cells and the phase shifters form the core, which is drawn as one cell in which
every matched device is split into halves placed as a cross-quad, so both channels share one
centroid (layout/core.py). Each predriver has one tapered chain per output device, and the first
stage of each chain applies the enable, the brake and an interlock that holds a device off until
the other device of its leg is off. Every analog block is drawn (layout/), and every
whole-circuit bench simulates all of them from their extracted netlists. Only the wiring between
blocks in the top level is an estimated load.

## 2 Operation

A burst starts one clock after the first rising edge of clk at which en is high, and en high at
N rising edges gives exactly N whole differential cycles. Phase A (outp high) runs while clk is
high and phase B while it is low. Between bursts the bridge brakes with both pull-downs on and
both pull-ups disabled, so the transducer's ring-down is spent in its own resistance. At the end
of a burst leg A holds low while leg B drains C0 through a current-limited bleed for half a clock,
and only then does the brake short both legs. pd turns all four output devices off through two
independent paths, and with vddl absent every 5 V control line defaults to off. In power-down with
vddl present both bleeds stay on and hold the outputs near ground, so a burst cut short by pd rings
down in the transducer's own resistance. Each bleed is current-limited by a replica only while its
leg is above about 0.7 V, so the charge of C0 drains without pushing the other leg below ground,
and a held leg's bleed then sits fully on at the logic level with no static current. Test mode
keeps the bleeds off, because it reads floating legs.

With listen high between bursts, leg A is released for an echo receiver outside the IP: the logic
raises req_a with the pull-ups masked and the brake off, so leg B stays on its pull-down through
phase A while both output devices of leg A and both bleeds are off. The transducer rings for
hundreds of microseconds after a 40 kHz burst (2 Lm / Rm = 158 us), and a leg released into that
ring would clamp at its drain junctions, so the brake is held for 32 clocks after every burst end
and every release of pd or rst_n before leg A is released. A burst overrides listen, and its first
cycle is whole. The burst clock comes from the bench, so it can continue a burst for a few half
cycles in anti-phase (active damping), which drives the motional current out before the brake.
damped then shortens the hold to 4 clocks. Without damping the short hold releases leg A into
about 4.7 V of ring after a 40 kHz burst (8.9 V decayed over 100 us, by arithmetic), which clamps
at the junctions.

## 3 Pins

The IP's pins are listed below.

| pin | direction | domain | function |
|---|---|---|---|
| clk | input | 1.8 V | burst clock, 40 to 300 kHz |
| en | input | 1.8 V | burst gate, changed while clk is low |
| pd | input | 1.8 V | power-down, high turns all four output devices off |
| test | input | 1.8 V | test mode, in which the sequencer turns on one output device at a time from a 1 MHz clock, with the bleeds and the brake off |
| rst_n | input | 1.8 V | reset, active low |
| listen | input | 1.8 V | between bursts, releases leg A (both output devices and its bleed off) with leg B held low, at the 33rd rising clock edge after the brake is applied at a burst end, or the 32nd after pd or rst_n is released. Changed while clk is low. clk must run between bursts while listen is used |
| damped | input | 1.8 V | shortens that brake hold to 4 clocks (release at the 5th rising edge after a burst's brake, the 4th after pd or rst_n), for a burst whose ring the clock has already driven out (section 2). Changed while clk is low. Dropped before 32 clocks, it brakes leg A again until the 32nd |
| sig[9:0], done | output | 1.8 V | test signature, sense_a and sense_b of each step with the first step in sig[9:8] (00 10 00 01 00 when sound), and done, which rises with the last pair. Both clear when test falls, pd rises or rst_n falls |
| outp, outn | output | 5 V | bridge legs A and B |
| vdd, vddl, vss | supply | | 4.5 to 5.5 V, 1.62 to 1.98 V, ground |

## 4 Results

The tables give the worst figure of each row over its corners, from `signoff run` on every
configuration in a clean-clone run of `.ci/run` pinned to two cores (2026-12-24, commit e20d8cc,
whose circuits, benches and rows are this version's). Every whole-circuit bench simulates every
analog block from its extracted layout, with the top level's wiring between blocks as estimated
loads. Skew rows are the 3 sigma bound about the mean of 30 fixed-seed mismatch samples at each
corner and frequency. Corners are tt (5.0 V, 1.8 V, 27 C), ss_cold (4.5 V, 1.62 V, -40 C),
ss_hot (4.5 V, 1.62 V, 125 C) and ff_cold (5.5 V, 1.98 V, -40 C). The rows of the specification
and of the design review are listed first.

| row | limit | worst | where | source |
|---|---|---|---|---|
| burst cycles (8 rising edges with en high) | 8 | 8 | every corner, 40 and 300 kHz | extracted |
| skew, outp rising | within 5 ns (stretch 2 ns) | -0.652 ns | ss_hot, 40 kHz | extracted |
| skew, outp falling | within 5 ns (stretch 2 ns) | 0.671 ns | ss_hot, 40 kHz | extracted |
| dead time at the output gates | at least 2 ns | 12.6 ns | ff_cold | extracted |
| diagonal lead, PMOS over NMOS turn-on | within 30 ps | 21.7 ps | ff_cold | extracted |
| differential swing at 4.5 V | at least 8.6 Vpp | 8.77 Vpp | ss_hot | extracted |
| differential 10-90 % edge | at most 150 ns | 95.0 ns | ss_hot | extracted |
| power-down vdd current | at most 2 uA | 0.22 uA | ff_cold at 125 C, 5.5 V | extracted |
| power-down vdd and vddl current | at most 2 uA | 0.27 uA | ff_cold at 125 C, 5.5 V, 1.98 V | extracted |
| vdd current, 300 kHz drive | at most 17 mA | 8.14 mA | tt | extracted |
| lowest output over a burst and its brake | at least -0.3 V | -0.054 V | ss_hot, 300 kHz | extracted |
| highest output over a burst, less vdd | at most 0.3 V | 0.018 V | ff_cold, 40 kHz | extracted |
| output excursion past a rail during edges | at most 0.3 V | 0.029 V | ff_cold | extracted |
| lowest output after pd at the motional peak | at least -0.3 V | -0.096 V | ss_hot, 40 kHz | extracted |
| highest output after pd at the motional peak, less vdd | at most 0.3 V | 0.014 V | ff_cold, 40 kHz | extracted |
| shifters flip at vdd 5.5 V, vddl 1.62 V | both flip | both flip | ss_cold | schematic shifters |
| gate overlap during supply ramps, both records | 0 ns | 0 ns | ss_cold, ff_cold | extracted |
| model against transistors, leg delay from request | within 5 % | 0.50 % | ff_cold | model and extracted |
| test-mode signature bits in error | 0 | 0 | every corner | extracted |
| failed checks of the logic bench around the model | 0 | 0 | tt parameters | model |
| outputs unknown after reset | 0 | 0 | every mode | RTL in Icarus |
| setup slack of the routed logic | at least 0 | 5.885 ns | ss_n40C_1v60 | routed logic |
| hold slack of the routed logic | at least 0 | 0.236 ns | ff_n40C_1v95 | routed logic |
| route and antenna violations | 0 | 0 | | routed logic |
| reset mask margin over a cleared flop's pulse | at least 0 | 0.369 ns | pd to req_a, ff_n40C_1v95 | routed logic |

The listen and damping rows are the project's own, at every corner. One is not met and stands in
signoff/pending, so signoff/shadrv.toml ends SIGNOFF OPEN.

| row | limit | worst | where | source |
|---|---|---|---|---|
| echo loss at outp in listen against the transducer alone, 39 to 41 kHz | at most 0.5 dB | 0.230 dB | ss_hot | extracted |
| step at outp when leg A is released | at most 10 mV | 6.72 mV | ff_cold | extracted |
| current into outp in listen at -0.2 and +0.2 V | at most 1 uA | **3.68 uA (open)** | ss_hot, -0.2 V | extracted |
| burst cycles with listen held high | 8 | 8 | every corner, 40 and 300 kHz | extracted |
| lowest output, burst with listen high through leg A's release | at least -0.3 V | -0.084 V | ff_cold, 40 kHz | extracted |
| highest output, less vdd, same | at most 0.3 V | 0.021 V | ff_cold, 40 kHz | extracted |
| blind time damped over blind time braked | at most 1/3 | 0.159 | ff_cold, 40 kHz | extracted |
| lowest output over the damped burst and its phase jump | at least -0.3 V | -0.054 V | ff_cold, 40 kHz | extracted |
| highest output over the damped burst, less vdd | at most 0.3 V | 0.039 V | ss_hot, 40 kHz | extracted |
| dead time at the output gates over the damped burst | at least 2 ns | 12.6 ns | ff_cold, 300 kHz | extracted |

The current into outp in listen is open at ss_hot. Below ground leg A's off output NMOS and its
bleed conduct from vss in subthreshold at 125 C, and the output NMOS alone draws 1.43 uA there, so
no size of the leg's devices meets the row (design notes, section 13). The blind times, from the
last drive edge until outp stays within 0.1 V, are 837.5 us braked and 132.9 us damped at 40 kHz,
and 111.6 us and 17.0 us at 300 kHz, within 0.1 us at every corner, because leg A is already
within 0.1 V when it is released (largest swing after the release at 40 kHz 65 to 84 mV braked
and 11 to 21 mV damped). The damp bench's 40 kHz drive leaves 2.9 to 7.7 uA of motional current
after its stop edge, against 1.67 to 2.05 mA after the braked burst, on a time step that halving
moves by under 10 % (`make dampstep`).

The skew is mostly a mean offset between the legs that follows the corner (-0.54 ns rising at
ss_hot, +0.20 ns at ss_cold, -0.29 ns at ff_cold, and the opposite sign falling), with 3 sigma of
0.06 to 0.10 ns about it. Its sign follows the legs' common mode at the crossing, which the skew
bench prints (5.9, -6.3, 13.8 and 14.3 mV from vdd/2 at tt, ss_cold, ss_hot and ff_cold).

Every analog block is drawn and has a configuration of its own, which passes DRC (the kit's
KLayout deck and Magic's full rules), LVS and parasitic extraction, with one or two rows on the
block alone at tt, ss_cold and ff_cold. The core's rows compare the delays of its two channels
from request to 5 V phase, loaded by both predrivers, over 30 mismatch samples. The leg's row is
the ratio of pull-up to pull-down branch resistance at mid-swing under full gate drive, which
sets the legs' common mode and so the skew. Its limit is the schematic's spread over the three
corners (0.991 to 1.006) with 0.005 a side for a 0.1 Ohm strap difference in a 16.5 Ohm branch.

| block | area | extracted wiring | row | limit | worst | where |
|---|---|---|---|---|---|---|
| core | 1996.0 um2 | 281.6 fF | channel A less channel B delay, rising | within 1 ns | 0.753 ns | ss_cold |
| core | | | channel A less channel B delay, falling | within 1 ns | 0.097 ns | ss_cold |
| output leg | 163,287 um2 | 6,489 fF | pull-up over pull-down branch resistance | 0.986 to 1.011 | 0.991 | ff_cold |
| predriver | 3561.1 um2 | 373.6 fF | gate 10-90 % edge into the legs | at most 3 ns | 0.742 ns | tt |
| sense comparator | 4425.0 um2 | 62.5 fF | rising threshold | 35 to 65 % of vdd | 56.4 % | ss_cold |
| sense comparator | | | falling threshold | 35 to 65 % of vdd | 43.9 % | ff_cold |
| control shifter | 1198.4 um2 | 113.1 fF | out with vddl at 0 V | at most 0.1 V | 0.7 uV | ff_cold |

The burst at both frequencies and one second-cycle edge are plotted below from the same run (tt,
every block extracted). The two legs cross vdd/2 together, and the ring-down after the brake
stays far below the +0.8 vdd count threshold.

![core layout](doc/img/core_layout.png)

![output leg layout](doc/img/halfbridge_layout.png)

![predriver layout](doc/img/predriver_layout.png)

![sense comparator layout](doc/img/sense_layout.png)

![control shifter layout](doc/img/lsctl_layout.png)

![8-cycle bursts at tt](doc/img/burst_tt.png)

![second-cycle rising edge at tt](doc/img/edge_tt.png)

Six planted faults (tests/faults) are checked by `signoff run`: the half-bridge's hold
capacitor left out of its schematic and its layout script, and a predriver pull-down stage at a
quarter of its width in its schematic and its layout script (both caught by the rail-excursion
row), leg A's pull-down chain enabled by the brake line (test signature), the sense bits latched
one step early and the brake hold before listen cut to one clock (both caught by the logic
bench), and the NOR pull-up contacts left out of the core's layout (LVS). doc/datasheet.md is
the datasheet.

## 5 Building and testing

The project needs the sign-off tool `signoff`, which runs every bench at every corner and holds
each figure to the specification. Only its last line SIGNOFF PASS means signed off; SIGNOFF OPEN
means that everything that failed is on the pending list. It also needs ngspice with d_cosim and
Icarus Verilog (ivlng), Yosys with read_slang, Python 3 with NumPy, and the sky130A kit under
$PDK_ROOT.

Two commands do all the set-up and work on a fresh machine:

| command | what it does |
|---|---|
| `make sim` | builds the logic and runs the main job: the 8-cycle burst at 40 and 300 kHz at tt, printing its figures |
| `make test` | builds everything, runs the logic testbench, synthesis, the measurement tests and `signoff run` on each configuration in signoff/ |

The drawn blocks need the klayout Python module, and their checks need Magic, Netgen and
KLayout, which `signoff` calls. `.ci/run` builds a Python environment of its own under
build/ci/venv (Debian's python3-venv) with pytest, NumPy and klayout, and puts it first on PATH.
The logic's flow needs OpenROAD and the stock OpenROAD flow scripts in $FLOW_HOME. The other
targets are listed below. CI runs `make layout` as part of `make test` and none of the rest.

| command | what it does |
|---|---|
| `make layout` | draws the core, one output leg, one predriver, one sense comparator and one control shifter into build/gds (GDS is never committed), and merges the parallel fingers of the leg and of the predriver in Magic's extraction into build/layout/, the netlists that the whole circuit simulates |
| `make pdpeak` | the burst cut short by pd at the motional current's peak, tt, 40 kHz |
| `make crossings` | the kit's passive corners against the opposite transistor corner (sweeps/passives.toml) |
| `make hv` | shadrv_hv, the output stage on a vddh of 8.0 to 10.0 V, as first-cut schematics (sweeps/shadrv_hv.toml): the whole stage's burst and dead-time benches at every corner and both ends of vddh. Its blocks have benches of their own in sweeps/hv_supply.toml, hv_gate.toml and hv_leg.toml |
| `make dampstep` | the damp bench at its maximum step and at half of it, every corner and both frequencies; fails where halving moves the motional current after the stop edge by 10 % or more |
| `make rampfull` | the supply-ramp bench's full records (cut = 0) and the cut ones that CI judges, at ss_cold and ff_cold, both parts |
| `make flow` | the stock OpenROAD flow on the control logic, with its slacks and violations |
| `make resettest`, `make logicbench` | the reset test and the logic bench around the model |
| `make params` | the model's tt parameter file, tests/cases/model_params_tt.txt |
| `make longburst` | 200-cycle bursts through the model at every corner, with DC and even-order content, and the blind time in listen after a braked and a damped burst beside the damp bench's figures at tt from the last sign-off run. Without a sign-off report it needs `LONGBURST_ARGS=--nominal` |
| `make plots` | the datasheet plots in doc/img from the last sign-off run (needs matplotlib) |

The block benches nop, lsctl, ratio, stage, bleed, sense and junction are design aids for
`signoff sim`. No row uses them, so `signoff run` and CI do not run them. `.ci/run` installs what the tests use
and calls `make test`. On a clean clone of commit e20d8cc with an empty HOME and only the system
directories on PATH, pinned to two cores (taskset -c 0,1), it took 5874 s (98 minutes) of wall time
and 11695 s (195 minutes) of CPU time (2026-12-24). The five drawn blocks' configurations ended
SIGNOFF PASS, and signoff/shadrv.toml ended SIGNOFF OPEN with 36 of its 37 rows met, all five
faults caught, and listen_pin_current on the pending list. The damp bench's runs, on a time step
that resolves the 40 kHz ring, took 8.2 to 9.3 minutes each at 40 kHz and 3.0 to 3.8 at 300 kHz,
and the cut supply-ramp records 5.7 to 8.1 minutes each.

## 6 Layout of the repository

| folder | contents |
|---|---|
| spice/ | one hand-written subcircuit a block, and the top shadrv |
| layout/ | the layout scripts of every analog block (klayout.db), their shared shapes, and the finger merge of the extractions of the leg and the predriver |
| rtl/ | the control logic |
| benches/ | ngspice benches, one a figure group, and their shared fixtures in benches/lib |
| meas/ | the figures that the whole-circuit benches print, taken from their records |
| signoff/ | the sign-off configurations (shadrv, the drawn core), locked limits and the pending list |
| sweeps/ | configurations for runs outside CI |
| tests/ | measurement and model tests, the logic testbenches, planted faults and the model's tt parameters |
| model/ | the real-number model, its characterisation decks and the model bench |
| flow/ | the stock OpenROAD flow script for the control logic |
| doc/ | design review, design notes and plots |
