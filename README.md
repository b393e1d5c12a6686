# shadrv

shadrv is a bridge-tied-load piezo transmit driver for SKY130. It takes 1.8 V burst logic to a
5 V differential drive on two half-bridges, leg A (outp) and leg B (outn), for an ultrasonic
ranging transducer at 40 to 300 kHz. Its main figure is the skew between the legs, kept within
5 ns so that the transducer sees no DC or even-order drive. Both edges of a transition start
from one level-shifter event, the two diagonals are identical by construction, and every output
branch is held resistive by matched poly ballast, so the legs' common mode stays at vdd/2 at
every corner.

## 1 Block diagram

```
           1.8 V domain                            |  5 V domain
clk  -+                      req_a                 |
en   -+--[ shadrv_ctrl ]----------[ nop_cell A ]---+--[ ls A ]---+--> leg A pull-up, leg B pull-down
pd   -+   (SystemVerilog) \ req_b [ nop_cell B ]---+--[ ls B ]---+--> leg B pull-up, leg A pull-down
test -+                    \        cross-coupled  |
rst_n-+                     +-- enable_p, enable_n, brake --[ lsctl x3 ]--> gated first stages
                            +-- bleed (vddl level) ----------------------> bleed devices
                                                   |  [ predriver A ]--[ halfbridge A ]--outp
sense_a, sense_b <---------------------------------+--[ predriver B ]--[ halfbridge B ]--outn
                              [ sense A ], [ sense B ] on outp, outn
```

The non-overlap cells and the phase shifters form the core, which is drawn as one cell in which
every matched device is split into halves placed as a cross-quad, so both channels share one
centroid (layout/core.py). Each output leg is drawn by layout/halfbridge.py. Every
whole-circuit bench simulates the core and both legs from their extracted netlists. Each predriver has one tapered chain per output device, and the first stage of each
chain applies the enable, the brake and an interlock that holds a device off until the other
device of its leg is off.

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

## 3 Pins

The IP's pins are listed below.

| pin | direction | domain | function |
|---|---|---|---|
| clk | input | 1.8 V | burst clock, 40 to 300 kHz |
| en | input | 1.8 V | burst gate, changed while clk is low |
| pd | input | 1.8 V | power-down, high turns all four output devices off |
| test | input | 1.8 V | test mode, in which the sequencer turns on one output device at a time from a 1 MHz clock, with the bleeds and the brake off |
| rst_n | input | 1.8 V | reset, active low |
| sig[9:0], done | output | 1.8 V | test signature, sense_a and sense_b of each step with the first step in sig[9:8] (00 10 00 01 00 when sound), and done, which rises with the last pair. Both clear when test falls, pd rises or rst_n falls |
| outp, outn | output | 5 V | bridge legs A and B |
| vdd, vddl, vss | supply | | 4.5 to 5.5 V, 1.62 to 1.98 V, ground |

## 4 Results

The tables give the worst figure of each row over its corners, from `signoff run
signoff/shadrv.toml` and `signoff run signoff/core.toml` on this version (2026-12-23). Every
whole-circuit bench simulates the drawn core from its Magic extraction, and the other blocks
(control shifters, predrivers, half-bridges, sense) from their schematics with estimated wire
loads. Skew rows are 3 sigma about the mean of 30 fixed-seed mismatch samples at each corner and
frequency. Corners are tt (5.0 V, 1.8 V, 27 C), ss_cold (4.5 V, 1.62 V, -40 C), ss_hot (4.5 V,
1.62 V, 125 C) and ff_cold (5.5 V, 1.98 V, -40 C).

| row | limit | worst | where | source |
|---|---|---|---|---|
| burst cycles (8 rising edges with en high) | 8 | 8 | every corner, 40 and 300 kHz | extracted core |
| skew, outp rising | within 5 ns (stretch 2 ns) | 0.456 ns | ss_cold, 300 kHz | extracted core |
| skew, outp falling | within 5 ns (stretch 2 ns) | -0.440 ns | ss_cold, 300 kHz | extracted core |
| dead time at the output gates | at least 2 ns | 9.98 ns | ff_cold | extracted core |
| differential swing at 4.5 V | at least 8.6 Vpp | 8.77 Vpp | ss_hot | extracted core |
| differential 10-90 % edge | at most 150 ns | 94.6 ns | ss_hot | extracted core |
| power-down vdd current | at most 2 uA | 0.25 uA | ff, 125 C, 5.5 V | extracted core |
| vdd current, 300 kHz drive | at most 17 mA | 8.13 mA | tt | extracted core |
| lowest output over a burst and its brake | at least -0.3 V | -0.061 V | ff_cold, 300 kHz | extracted core |
| highest output over a burst, less vdd | at most 0.3 V | 0.056 V | ff_cold, 40 kHz | extracted core |
| output excursion past a rail during edges | at most 0.3 V | 0.050 V | ff_cold | extracted core |
| lowest output after pd at the motional peak | at least -0.3 V | -0.117 V | ss_hot, 40 kHz | extracted core |
| highest output after pd at the motional peak, less vdd | at most 0.3 V | 0.056 V | ff_cold, 40 kHz | extracted core |
| shifters flip at vdd 5.5 V, vddl 1.62 V | both flip | both flip | ss_cold | schematic |
| gate overlap during supply ramps | 0 ns | 0 ns | ss_cold, ff_cold | extracted core |
| model against transistors, leg delay from request | within 5 % | 0.43 % | ff_cold | model and extracted core |
| test-mode signature bits in error | 0 | 0 | every corner | extracted core |
| failed checks of the logic bench around the model | 0 | 0 | tt parameters | model |
| outputs unknown after reset | 0 | 0 | every mode | RTL in Icarus |
| setup slack of the routed logic | at least 0 | 5.98 ns | ss_n40C_1v60 | routed logic |
| hold slack of the routed logic | at least 0 | 0.242 ns | ff_n40C_1v95 | routed logic |
| route and antenna violations | 0 | 0 | | routed logic |

The drawn core has a configuration of its own. It passes DRC (the kit's KLayout deck and
Magic's full rules) and LVS, covers 1073.8 um2 (28.88 x 37.18 um) and carries 143.4 fF of
extracted wiring capacitance. Its row compares the delays of its two channels from request to
5 V phase, loaded by both predrivers, with 30 mismatch samples at tt, ss_cold and ff_cold.

| row | limit | worst | where | source |
|---|---|---|---|---|
| channel A less channel B delay, rising | within 1 ns | -0.619 ns | ss_cold | extracted core |
| channel A less channel B delay, falling | within 1 ns | 0.049 ns | ss_cold | extracted core |

At tt the mean skew over the 30 samples is +0.11 ns on the rising edge and -0.11 ns on the
falling one at both frequencies. On the schematic core with estimated wire loads the worst skew
was +0.44 and -0.43 ns (ss_cold), so the drawn core leaves skew where it was. The burst at both
frequencies and one second-cycle edge are plotted below from the same run (tt, extracted
core). The two legs cross vdd/2 together, and the ring-down after the brake stays far
below the +0.8 vdd count threshold.

![core layout](doc/img/core_layout.png)

![8-cycle bursts at tt](doc/img/burst_tt.png)

![second-cycle rising edge at tt](doc/img/edge_tt.png)

Five planted faults (tests/faults) are checked by `signoff run`: the half-bridge's hold
capacitor left out and a predriver pull-down stage at a quarter of its width (both caught by
the rail-excursion row), leg A's pull-down chain enabled by the brake line (test signature), the
sense bits latched one step early (logic bench), and the NOR pull-up contacts left out of the
core's layout (LVS). doc/datasheet.md is the datasheet.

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
| `make layout` | draws the core and one output leg into build/gds (GDS is never committed), and merges the leg's parallel fingers in Magic's extraction into build/layout/halfbridge.spice, the netlist that the whole circuit simulates |
| `make pdpeak` | the burst cut short by pd at the motional current's peak, tt, 40 kHz |
| `make crossings` | the kit's passive corners against the opposite transistor corner (sweeps/passives.toml) |
| `make flow` | the stock OpenROAD flow on the control logic, with its slacks and violations |
| `make resettest`, `make logicbench` | the reset test and the logic bench around the model |
| `make params` | the model's tt parameter file, tests/cases/model_params_tt.txt |
| `make longburst` | 200-cycle bursts through the model at every corner, with DC and even-order content |
| `make plots` | the datasheet plots in doc/img from the last sign-off run (needs matplotlib) |

The block benches nop, lsctl, ratio, stage, bleed, sense and junction are design aids for
`signoff sim`. No row uses them, so `signoff run` and CI do not run them. `.ci/run` installs what the tests use
and calls `make test`.

## 6 Layout of the repository

| folder | contents |
|---|---|
| spice/ | one hand-written subcircuit a block, and the top shadrv |
| layout/ | the layout scripts of the core and the output leg (klayout.db), their shared shapes, and the finger merge of the leg's extraction |
| rtl/ | the control logic |
| benches/ | ngspice benches, one a figure group, and their shared fixtures in benches/lib |
| meas/ | the figures that the whole-circuit benches print, taken from their records |
| signoff/ | the sign-off configurations (shadrv, the drawn core), locked limits and the pending list |
| sweeps/ | configurations for runs outside CI |
| tests/ | measurement and model tests, the logic testbenches, planted faults and the model's tt parameters |
| model/ | the real-number model, its characterisation decks and the model bench |
| flow/ | the stock OpenROAD flow script for the control logic |
| doc/ | design review, design notes and plots |
