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

The non-overlap cells and the phase shifters form the core, which is to be drawn in common
centroid. Each predriver has one tapered chain per output device, and the first stage of each
chain applies the enable, the brake and an interlock that holds a device off until the other
device of its leg is off.

## 2 Operation

A burst starts one clock after the first rising edge of clk at which en is high, and en high at
N rising edges gives exactly N whole differential cycles. Phase A (outp high) runs while clk is
high and phase B while it is low. Between bursts the bridge brakes with both pull-downs on and
both pull-ups disabled, so the transducer's ring-down is spent in its own resistance. At the end
of a burst leg A holds low while leg B drains C0 through a current-limited bleed for half a clock,
and only then does the brake short both legs. pd turns all four output devices off through two
independent paths, and with vddl absent every 5 V control line defaults to off.

## 3 Pins

The IP's pins are listed below.

| pin | direction | domain | function |
|---|---|---|---|
| clk | input | 1.8 V | burst clock, 40 to 300 kHz |
| en | input | 1.8 V | burst gate, changed while clk is low |
| pd | input | 1.8 V | power-down, high turns all four output devices off |
| test | input | 1.8 V | test mode (the sequencer is not built yet; the bridge is held off) |
| rst_n | input | 1.8 V | reset, active low |
| sig[9:0], done | output | 1.8 V | test signature (held at 0 until the sequencer is built) |
| outp, outn | output | 5 V | bridge legs A and B |
| vdd, vddl, vss | supply | | 4.5 to 5.5 V, 1.62 to 1.98 V, ground |

## 4 Results

The table gives the worst figure of each row over its corners, from the `signoff run
signoff/shadrv.toml` that `.ci/run` made in a clean clone of the first whole-circuit version on
2026-12-22. Every figure is from the schematic, with estimated wire loads; no layout has been
drawn or extracted yet. Skew rows are 3 sigma about the mean of 30 fixed-seed
mismatch samples at each corner and frequency. Corners are tt (5.0 V, 1.8 V, 27 C), ss_cold
(4.5 V, 1.62 V, -40 C), ss_hot (4.5 V, 1.62 V, 125 C) and ff_cold (5.5 V, 1.98 V, -40 C).

| row | limit | worst | where | source |
|---|---|---|---|---|
| burst cycles (8 rising edges with en high) | 8 | 8 | every corner, 40 and 300 kHz | schematic |
| skew, outp rising | within 5 ns (stretch 2 ns) | 0.44 ns | ss_cold, 300 kHz | schematic |
| skew, outp falling | within 5 ns (stretch 2 ns) | -0.43 ns | ss_cold, 40 kHz | schematic |
| dead time at the output gates | at least 2 ns | 9.1 ns | ff_cold | schematic |
| differential swing at 4.5 V | at least 8.6 Vpp | 8.77 Vpp | ss_hot | schematic |
| differential 10-90 % edge | at most 150 ns | 94.6 ns | ss_hot | schematic |
| power-down vdd current | at most 2 uA | 0.21 uA | ff, 125 C, 5.5 V | schematic |
| vdd current, 300 kHz drive | at most 17 mA | 8.12 mA | tt | schematic |
| lowest output over a burst and its brake | at least -0.3 V | -0.12 V | ff_cold, 40 kHz | schematic |
| highest output over a burst, less vdd | at most 0.3 V | 0.066 V | ff_cold, 40 kHz | schematic |
| output excursion past a rail during edges | at most 0.3 V | 0.063 V | ss_hot | schematic |
| shifters flip at vdd 5.5 V, vddl 1.62 V | both flip | both flip | ss_cold | schematic |
| gate overlap during supply ramps | 0 ns | 0 ns | ss_cold, ff_cold | schematic |

At tt the mean skew over the 30 samples is +0.12 ns on the rising edge and -0.11 ns on the
falling one at both frequencies, and the legs' common mode at the differential zero crossing is
2.496 V. The burst at both frequencies and one second-cycle edge are plotted below from an
earlier `signoff run` of the same circuit (tt, schematic). The two legs cross vdd/2 together, and the ring-down after the brake stays far
below the +0.8 vdd count threshold.

![8-cycle bursts at tt](doc/img/burst_tt.png)

![second-cycle rising edge at tt](doc/img/edge_tt.png)

The model agreement, the test-mode signature and the logic's bench, reset test and flow are not
built yet. They stand in signoff/pending with the drawn core and the planted faults, and `signoff
run` prints them as open.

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

`make plots` writes the datasheet plots in doc/img from the last sign-off run (it needs
matplotlib). `.ci/run` installs what the tests use and calls `make test`.

## 6 Layout of the repository

| folder | contents |
|---|---|
| spice/ | one hand-written subcircuit a block, and the top shadrv |
| rtl/ | the control logic |
| benches/ | ngspice benches, one a figure group, and their shared fixtures in benches/lib |
| meas/ | the figures that the whole-circuit benches print, taken from their records |
| signoff/ | the sign-off configuration, its locked limits and the pending list |
| tests/ | measurement tests, the logic testbench and a d_cosim smoke deck |
| doc/ | design review, design notes and plots |
