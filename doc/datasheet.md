# shadrv datasheet

Bridge-tied-load piezo transmit driver, SKY130

## 1 Description

shadrv drives a floating piezo transducer between two 5 V half-bridges, leg A (outp) and leg B
(outn), from 1.8 V burst logic. It is meant for industrial ultrasonic ranging at 40 to 300 kHz.
The main figure is the skew between the legs, which is kept well within 5 ns so that the
transducer sees no DC or even-order drive.

The control logic turns the burst clock and the burst gate into two phase requests. A
cross-coupled-NOR non-overlap generator never raises both, and each phase is lifted to 5 V by
its own cross-coupled level shifter. One shifter drives the pull-up of one leg and the
pull-down of the other, so both output edges of a transition start from one shifter event.
The two non-overlap cells and the two shifters form the core, drawn as one common-centroid
cell. Each leg has a predriver with one tapered chain per output device, and each chain's first
stage applies the enables, the brake and an interlock that holds a device off until the other
device of its leg is off. Every output branch carries matched poly ballast, so the legs' common
mode at the crossing stays within 15 mV of vdd/2 at every corner (skew bench), and each output
carries 50 pF of MIM capacitance that holds the common mode while a diagonal turns on. A Schmitt comparator on each output reports the leg's
level to the test-mode sequencer.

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

## 2 Pins

The IP's pins are listed below.

| pin | direction | domain | function |
|---|---|---|---|
| clk | input | 1.8 V | burst clock, 40 to 300 kHz; 1 MHz sequencer clock in test mode |
| en | input | 1.8 V | burst gate, changed while clk is low |
| pd | input | 1.8 V | power-down, high turns all four output devices off |
| test | input | 1.8 V | selects the test-mode sequencer |
| rst_n | input | 1.8 V | reset, active low |
| listen | input | 1.8 V | hands leg A to a receiver between bursts (section 3.5). clk must run between bursts while listen is used |
| damped | input | 1.8 V | brake hold before listen of 4 clocks in place of 32, for a damped burst (section 3.6). After an undamped 40 kHz burst it releases leg A into about 4.7 V of ring (by arithmetic), which clamps at the drain junctions |
| sig[9:0] | output | 1.8 V | test signature, two sense bits for each of five steps |
| done | output | 1.8 V | signature complete |
| outp, outn | output | 5 V | bridge legs A and B |
| vdd | supply | | 4.5 to 5.5 V |
| vddl | supply | | 1.62 to 1.98 V |
| vss | supply | | ground |

## 3 Operation

### 3.1 Bursts

A burst starts one clock after the first rising edge of clk at which en is high, and en high at
N rising edges gives exactly N whole differential cycles. Phase A (outp high, outn low) runs
while clk is high and phase B while it is low. The figure below shows 8-cycle bursts into the
300 kHz and 40 kHz loads.

![8-cycle bursts at tt](img/burst_tt.png)

Both output edges of a transition start from one shifter event and settle through matched
ballast, so the legs cross vdd/2 together. One rising edge is shown below.

![second-cycle rising edge at tt](img/edge_tt.png)

The non-overlap generator leaves both devices of a leg off between phases. The dead time at the
output-device gates is shown below at a mid-burst phase change.

![gate drive at a phase change](img/gates_tt.png)

### 3.2 Brake and bleed

Between bursts the bridge brakes with both pull-downs on and both pull-ups masked, so the
transducer is shorted and its ring-down is spent in its own motional resistance. At the end of
a burst the pull-ups are masked, leg A holds low and leg B drains C0 through a current-limited
bleed for half a clock, and only then does the brake short both legs. The brake is released half
a clock before the first phase of the next burst.

### 3.3 Power-down

pd turns all four output devices off through two independent paths, the phase requests and the
enables. With vddl present, pd also holds both bleeds on, so a burst cut short by pd rings down
in the transducer's own resistance, and the outputs are held low in power-down. With vddl absent
every 5 V control line defaults to off and the outputs float.

### 3.4 Test mode

Test mode runs at a 1 MHz clock with 50 pF on each output and no transducer. The sequencer
turns on one output device at a time: all off, leg A pull-up, leg A pull-down, leg B pull-up and
leg B pull-down. A mask that removes a device changes half a clock before the phase change, and
a mask that admits one changes with it. Both sense bits are latched half a clock after each
step's phase change, and done rises with the signature. The bleeds and the brake are off in test
mode, so a pull-down that does not conduct leaves its leg floating high and reads 1. The
expected signature, sense_a and sense_b for each step, first step first, is given below.

| step | device on | sense_a | sense_b |
|---|---|---|---|
| 1 | none | 0 | 0 |
| 2 | leg A pull-up | 1 | 0 |
| 3 | leg A pull-down | 0 | 0 |
| 4 | leg B pull-up | 0 | 1 |
| 5 | leg B pull-down | 0 | 0 |

### 3.5 Listen

A ranging sensor that receives its echo on the transducer it drives needs the bridge released
after the ring-down. With listen high between bursts, leg A is released: the logic raises req_a
with both pull-ups masked and the brake off, so leg B stays on its pull-down through phase A, and
both output devices of leg A and both bleeds are off. The echo then appears at outp against
ground for a receiver outside the IP, loaded only by the sense divider and leg A's off devices.
No control line is added for listen.

After a 40 kHz burst the motional current (about 2.35 mA) would swing a released leg to about
8.9 V peak, far past the drain junctions, and the braked ring decays with 2 Lm / Rm = 158 us. The
logic therefore holds the brake for 32 rising clock edges after the drain that ends every burst
(the 33rd after the brake) and after every release of pd or rst_n before it releases leg A, so
clk must run between bursts while listen is used. At 40 kHz the hold is 800 us, about 5 time
constants. A burst overrides listen: en high at a rising edge brakes for half a clock and the
first cycle is whole. listen and damped change while clk is low, like en.

### 3.6 Active damping

The burst clock comes from the bench, so the ring can be driven out instead of braked out. After
the last cycle the bench skips one rising edge, which inverts the drive, and continues for a few
half cycles in anti-phase with the motional current, then lowers en. damped shortens the brake
hold to 4 clocks, and leg A is released into a ring that is already small. The IP takes the phase
jump as any other edge: the long half period passes through the non-overlap generator like any
clock edge, and the damp bench holds the dead time and both rails across it.

The drive that stops the ring follows the load, so its edges are the bench's and not the IP's.
From the skipped rising edge (time 0) at 40 kHz (period 25 us): clk falls for the last burst cycle
at -12.5 us and stays low for one period and 0.24 us; it rises at 12.74, 37.74 and 62.74 us and
falls at 25.24, 50.24 and 75.24 us, the last drive edge; en falls at 56.49 us, in the low half
before the last of those rising edges; clk then stays low for a shortened half of 7.92 us and
rises at 83.16 us, the stop edge, from which it runs at its period. At 300 kHz (period 3.333 us)
the jump is exact: clk rises at 1.667 us and falls at 3.333 us, en falls at 0.833 us, and the
stop edge rises at 3.7 us. The 40 kHz edges were set at tt, on a time step that resolves the
ring, and are used unchanged at every corner, where they leave 2.9 to 7.7 uA of motional current
after the stop edge, against 1.67 to 2.05 mA after a braked burst. The cancellation is sharp:
0.1 us on the anti-phase edges moves the residual by about 30 uA, and a residual of 58 uA
stretched the damped blind time to 0.376 of the braked one at tt, so a drive must be set on its
own transducer.

Without damping, the short hold releases leg A into about 4.7 V of ring after a 40 kHz burst
(8.9 V decayed over 100 us, by arithmetic), which clamps at the drain junctions, so damped must
be used only with a damped burst.

The receiver's blind time runs from the last drive edge until outp stays within 0.1 V in
listen. The figure below shows outp after a braked and after a damped 40 kHz burst at tt, from
the damp bench with every block extracted. In both cases leg A is within 0.1 V when it is
released (largest swing after the release 65 to 84 mV braked and 11 to 21 mV damped over the
corners), so the blind time is the hold.

![braked and damped ring-down into listen at tt](img/damp_tt.png)

## 4 Electrical characteristics

The corners are tt (5.0 V, 1.8 V, 27 C), ss_cold (4.5 V, 1.62 V, -40 C), ss_hot (4.5 V,
1.62 V, 125 C) and ff_cold (5.5 V, 1.98 V, -40 C), with slow corners on high and fast corners on
low resistor and capacitor models. The load is the Butterworth-Van Dyke model of the transducer
(C0 1 nF, Cm 0.1 nF, Rm 2 kOhm, Lm 158 mH at 40 kHz or 2.81 mH at 300 kHz) with both sense
dividers. The table gives the least and greatest figure over the corners, the typical one at tt
and the limit. Every figure is from `signoff run signoff/shadrv.toml` in a clean-clone run of
`.ci/run` on 2026-12-24 (commit e20d8cc), with every analog block simulated from its extracted
layout.

| parameter | conditions | min | typ | max | limit | source |
|---|---|---|---|---|---|---|
| burst cycles | en high at 8 rising edges, 40 and 300 kHz | 8 | 8 | 8 | exactly 8 | extracted |
| skew, outp rising | mean of 30 mismatch samples | -0.54 ns | -0.16 ns | +0.20 ns | | extracted |
| skew, outp rising | 3 sigma bound about the mean, worst corner | | | -0.65 ns | within 5 ns (stretch 2 ns) | extracted |
| skew, outp falling | mean of 30 mismatch samples | -0.19 ns | +0.16 ns | +0.55 ns | | extracted |
| skew, outp falling | 3 sigma bound about the mean, worst corner | | | 0.67 ns | within 5 ns (stretch 2 ns) | extracted |
| dead time at the output gates | 300 kHz load, every gap of a 3-cycle burst | 12.6 ns | 21.1 ns | 35.7 ns | at least 2 ns | extracted |
| diagonal lead, PMOS over NMOS turn-on | each gate 1 V from its off rail, ff_cold | | | 21.7 ps | within 30 ps | extracted |
| differential swing | 300 kHz load, vdd 4.5 V | 8.77 Vpp | | 8.85 Vpp | at least 8.6 Vpp | extracted |
| differential 10-90 % edge | 300 kHz load | 60.1 ns | | 95.0 ns | at most 150 ns | extracted |
| vdd current | 300 kHz, continuous drive, tt | | 8.14 mA | | at most 17 mA | extracted |
| power-down vdd current | 125 C, vdd 5.5 V, vddl 1.98 V | 0.044 uA | | 0.22 uA | at most 2 uA | extracted |
| power-down vdd and vddl current | 125 C, vdd 5.5 V, vddl 1.98 V | 0.047 uA | | 0.27 uA | at most 2 uA | extracted |
| lowest output | burst, brake and ring-down (0.8 ms at 40 kHz, 0.15 ms at 300 kHz) | -0.054 V | | -0.038 V | at least -0.3 V | extracted |
| highest output, less vdd | burst, brake and ring-down (0.8 ms at 40 kHz, 0.15 ms at 300 kHz) | 0.008 V | | 0.018 V | at most 0.3 V | extracted |
| rail excursion during edges | 300 kHz load | 0.001 V | | 0.029 V | at most 0.3 V | extracted |
| lowest output after pd | pd at the motional peak, 40 kHz | -0.096 V | | -0.066 V | at least -0.3 V | extracted |
| highest output after pd, less vdd | pd at the motional peak, 40 kHz | 0.009 V | | 0.014 V | at most 0.3 V | extracted |
| gate overlap during supply ramps | ss_cold and ff_cold, both records | 0 ns | | 0 ns | 0 ns | extracted |
| peak vdd current during supply ramps | ss_cold and ff_cold, edge current into C0, cut records | 259 mA | | 416 mA | | extracted |

Listen and active damping are judged by the figures below, from the same run, at every corner.
The current into outp in listen is not met at ss_hot and is on the pending list.

| parameter | conditions | min | typ | max | limit | source |
|---|---|---|---|---|---|---|
| echo loss at outp in listen | against the transducer alone, 39 to 41 kHz | 0.185 dB | 0.204 dB | 0.230 dB | at most 0.5 dB | extracted |
| step at outp when leg A is released | within 10 us of the release | 4.89 mV | 6.06 mV | 6.72 mV | at most 10 mV | extracted |
| current into outp in listen | outp at -0.2 V and +0.2 V | 0.145 uA | 0.195 uA | 3.68 uA (ss_hot) | at most 1 uA | extracted |
| lowest output, burst with listen high | through leg A's release, 40 and 300 kHz | -0.084 V | | -0.041 V | at least -0.3 V | extracted |
| blind time, braked, count of 32 | 40 kHz / 300 kHz | | 837.5 / 111.6 us | | | extracted |
| blind time, damped, count of 4 | 40 kHz / 300 kHz | | 132.9 / 17.0 us | | | extracted |
| blind time, damped over braked | 40 and 300 kHz | 0.152 | | 0.159 | at most 1/3 | extracted |
| motional current after the stop edge, damped | 40 kHz, first ring period of the brake | 2.9 uA | 2.9 uA | 7.7 uA | | extracted |
| motional current after the last edge, braked | 40 kHz, same | 1.67 mA | 1.86 mA | 2.05 mA | | extracted |
| lowest and highest output less vdd, damped burst | across the phase jump | -0.054 V | | 0.039 V | -0.3 V to 0.3 V | extracted |
| dead time, damped burst | across the phase jump | 12.6 ns | | 35.8 ns | at least 2 ns | extracted |

The blind times agree within 0.1 us at every corner, because leg A is within 0.1 V of ground
when it is released in both cases.

The test mode and the control logic are judged by the figures below, from the same run. The
signature is taken on transistors with the sequencer co-simulated, and the slacks from the
routed logic (sky130hd, stock OpenROAD flow, slow and fast corners, 5 % derate).

| parameter | conditions | min | typ | max | limit | source |
|---|---|---|---|---|---|---|
| signature bits in error | 1 MHz, 50 pF on each output, every corner | 0 | 0 | 0 | 0 | extracted |
| setup slack | 1 MHz clock, ss_n40C_1v60, ss_100C_1v60, ff_n40C_1v95 | | | 5.885 ns | at least 0 | routed logic |
| hold slack | same | | | 0.236 ns | at least 0 | routed logic |
| reset mask margin | each clear's mask against a pulse through a cleared flop, same corners | | | 0.369 ns | at least 0 | routed logic |
| route and antenna violations | | | | 0 | 0 | routed logic |
| unknown outputs after reset | burst idle, en high, pd, test, listen, listen with damped, damped | | | 0 | 0 | RTL (Icarus) |
| failed checks around the model | bursts, brake, pd, test signature, listen | | | 0 | 0 | model |

The skew's mean follows the corner and its 3 sigma about that mean is 0.06 to 0.10 ns. The mean's
sign follows the legs' common mode at the crossing, 5.9, -6.3, 13.8 and 14.3 mV from vdd/2 at
tt, ss_cold, ss_hot and ff_cold, which the ratio of pull-up to pull-down branch resistance sets.

Skew over the 30 mismatch samples at each corner and frequency is plotted below.

![skew over mismatch samples](img/skew_samples.png)

## 5 Model

model/shadrv_model.sv is a timed real-number SystemVerilog model of the driver. Each phase
request passes the core's request path and, on a handover, waits for the other channel's delay
line, then the shifter and the predriver. Each output branch then ramps into conduction over its
measured current edge, with a resistance linear in the voltage across it, and the
Butterworth-Van Dyke load or the tester's 50 pF is integrated by the trapezoidal rule. The brake,
the enables, the interlock, the current-limited bleed and the sense comparators with their
hysteresis are modelled, and drain-junction clamps and the comparator delay are not.

The model bench characterises the blocks at the corner (the core from its extracted netlist, a
predriver, a half-bridge and the sense comparator), writes the parameter file, runs the model
in Icarus and the whole circuit on transistors, and compares each leg's propagation delay from
its request (req_a, req_b) to its 50 % crossing. The table gives the model and transistor delays
from the same CI run at each corner, with every block extracted.

| corner | leg A rise (model / transistors) | leg A fall | leg B rise | leg B fall | largest error |
|---|---|---|---|---|---|
| tt | 46.91 / 47.14 ns | 47.07 / 47.18 ns | 46.88 / 47.08 ns | 47.11 / 47.24 ns | 0.48 % |
| ss_cold | 55.17 / 55.39 ns | 54.90 / 54.97 ns | 55.10 / 55.30 ns | 54.97 / 55.07 ns | 0.40 % |
| ss_hot | 69.22 / 69.49 ns | 69.76 / 69.93 ns | 69.17 / 69.40 ns | 69.82 / 70.02 ns | 0.39 % |
| ff_cold | 33.49 / 33.66 ns | 33.77 / 33.81 ns | 33.46 / 33.63 ns | 33.80 / 33.85 ns | 0.50 % |

The limit is 5 % at every corner. One edge of both is plotted below.

![model against transistors](img/model_edge_tt.png)

Long bursts use the model. `make longburst` characterises the model at each corner, applies the
worst skew (3 sigma bound) of the sign-off run and the core's channel delay difference at that
corner, runs 200 cycles at 40 and 300 kHz and gives the DC and even-order content of outp - outn
over the last 100 cycles against the fundamental. The core configuration has no ss_hot corner,
so ss_hot takes ss_cold's channel difference. The figures below are from `make longburst` on
2026-12-24, with the skew and channel figures of the clean-clone CI run of section 4 (every
block extracted).

| corner | burst | skew applied, rising / falling | DC | 2nd harmonic | 4th harmonic |
|---|---|---|---|---|---|
| tt | 40 kHz | -0.230 / +0.248 ns | -96.4 dB | -86.6 dB | -87.3 dB |
| tt | 300 kHz | -0.230 / +0.248 ns | -76.3 dB | -69.9 dB | -70.1 dB |
| ss_cold | 40 kHz | +0.278 / -0.291 ns | -83.6 dB | -80.1 dB | -79.6 dB |
| ss_cold | 300 kHz | +0.278 / -0.291 ns | -67.7 dB | -62.1 dB | -62.3 dB |
| ss_hot | 40 kHz | -0.651 / +0.671 ns | -89.4 dB | -80.5 dB | -81.0 dB |
| ss_hot | 300 kHz | -0.651 / +0.671 ns | -69.9 dB | -63.6 dB | -64.0 dB |
| ff_cold | 40 kHz | -0.349 / +0.361 ns | -106.3 dB | -91.3 dB | -92.5 dB |
| ff_cold | 300 kHz | -0.349 / +0.361 ns | -82.0 dB | -75.1 dB | -75.4 dB |

In an earlier `make longburst` run, with no mismatch applied, the even-order content stayed below
-110 dB, so the applied skew and channel difference set these figures.

`make longburst` also runs an 8-cycle burst with listen high through the model, braked with the
count of 32 and damped with the damp bench's drive and the count of 4, and gives the blind time
beside the damp bench's figures at tt from the same CI run. The model agrees with the
transistors on every case, as the table below shows.

| corner | burst | braked, model | damped, model | braked, transistors at tt | damped, transistors at tt |
|---|---|---|---|---|---|
| every corner | 40 kHz | 837.5 us | 132.9 us | 837.5 us | 132.9 us |
| every corner | 300 kHz | 111.6 to 111.7 us | 17.0 us | 111.6 us | 17.0 us |

After the damped 40 kHz burst the model's outp swings by 12.6 to 20.1 mV after the release, and
the transistors' by 11 to 21 mV.

## 6 Layout

Every analog block is drawn with klayout.db and checked by its own configuration, with zero DRC
errors in the kit's KLayout deck and in Magic's full rules and an LVS match. Every whole-circuit
figure of section 4 simulates all of them from their extractions. The areas and extracted wiring
capacitances are given below, from the CI run of section 4.

| block | drawn by | area | extracted wiring | devices in the whole-circuit decks |
|---|---|---|---|---|
| core | layout/core.py | 1996.0 um2 (38.26 x 52.17 um) | 281.6 fF | 168 transistors (halves and dummies) |
| output leg, placed twice | layout/halfbridge.py | 163,287 um2 (407.2 x 401.0 um) | 6,489 fF | 5 transistors, 17 resistors, 1 MIM (fingers merged) |
| predriver, placed twice | layout/predriver.py | 3561.1 um2 | 373.6 fF | 30 transistors (58 fingers merged) |
| sense comparator, placed twice | layout/sense.py | 4425.0 um2 | 62.5 fF | 8 transistors, 16 resistors |
| control shifter, placed three times | layout/lsctl.py | 1198.4 um2 | 113.1 fF | 23 transistors |

The core (layout/core.py, `signoff run signoff/core.toml`) is one flat cell in three stacked
sections, the delay line, the rest of the 1.8 V logic and the 5 V shifters. Every matched device
is split into two halves, and the halves of both channels form a cross-quad (a b / b a) about the
section's centre, so both channels' copies of each device share one centroid. A test reads the
gates back from the GDS and finds every pair's centroid offset 0.0 nm in x and y. The short
1.8 V PMOS are high-threshold devices, as in the kit's standard cells, so the core leaks about
0.03 uA at 125 C in power-down. Rows end in dummies, and the two channels' links are of equal
length on the same layer.

The output leg (layout/halfbridge.py, `signoff run signoff/halfbridge.toml`) is drawn once and
placed twice. Its devices have 50 um fingers with each gate barred at both ends, in tap rings,
with drains and sources strapped on stacked met1 and met2. Each ballast branch is eight parallel
generic-poly segments, and the 50 pF MIM sits over the devices. Both gates are fed alike from the
middle of one side. The whole circuit simulates Magic's extraction of the leg with its parallel
fingers merged (5 transistors a leg, every extracted capacitor kept). The metal straps add
0.23 Ohm to the pull-up branch and 0.29 Ohm to the pull-down branch, worked out from the drawn
geometry. The block figures are given below.

The predriver, the sense comparator and the control shifter are each an NMOS row and a mirrored
PMOS row, with one met1 track a net in a channel between them, tap rows within 15 um of every
diffusion and hvi over every 5 V device. The control shifter's leaker stack of sixteen 20 um gates
is folded into eight strips, and the sense divider's sixteen 80 um resistors are stacked below the
NMOS row. The predriver's last-stage NMOS that discharges the pull-up gate was set on the drawn
predriver and legs (36 um, where 48 um gave a 40 ps diagonal lead at ff_cold).

Block figures are in README section 4 and in the design notes, sections 8, 11 and 14.

![core layout](img/core_layout.png)

![output leg layout](img/halfbridge_layout.png)

![predriver layout](img/predriver_layout.png)

![sense comparator layout](img/sense_layout.png)

![control shifter layout](img/lsctl_layout.png)
