=====================
shadrv design review
=====================

The plan was reviewed before any circuit was designed, again after a second reading of the
plan against the specification (S1 to S3), once more before the core was drawn (N2, N3 and
N5; P1 and P2 are cases that the corners and the first review left open), and once the IP was
built, before the output stage was drawn (D1 to D4, B1 to B5, and the marginal cases M1 to M3). Each finding below holds for the plan as it stood. The table
gives the failing case, its severity, the fix and the bench or run that covers it. Benches are
run with ``signoff sim signoff/shadrv.toml BENCH --corner CORNER`` or by ``signoff run``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Released to high impedance after a 40 kHz burst, the transducer rings between the drain
       diodes and the differential crosses +0.8 vdd four or five more times, so a burst of 8
       reads 12 or 13, with drain-diode current after every burst.
     - Critical
     - The bridge brakes between bursts (both pull-downs on, pull-ups masked). Bursts are framed
       on rising clock edges, so only whole cycles are sent.
     - burst bench at 40 and 300 kHz, counting through the ring-down after the burst (0.8 ms at
       40 kHz, 0.15 ms at 300 kHz), rows function and
       function_typical, with rows output_low and output_high on the outputs' range. Junction
       current is read at the pin by the junction bench on one leg. The power-down case is P2.
   * - R2
     - With both output devices saturated at mid-swing, the legs' common mode follows the
       PMOS/NMOS current ratio, which the corners move by 11 to 40 %, giving 8 to 60 ns of skew.
     - Critical
     - Ballast resistors of one poly type in all four branches, with the devices in triode at
       vdd/2, sized from the corner models.
     - skew bench at every corner (skew_rise, skew_fall, with cm_rise_v and cm_fall_v printed),
       and the ratio bench (one device pair at Vgs = vdd, Vds = vdd/2).
   * - R3
     - At ff_cold the planned 4 ns of non-overlap less a gate edge leaves under 2 ns of dead time.
     - Critical
     - Non-overlap of at least 7 ns at ff_cold (9.2 ns reached), gate edges under 1 ns.
     - deadtime bench, all gate gaps of a 3-cycle burst beside the non-overlap at the NOR cells,
       row dead_time.
   * - R4
     - In test mode a pull-down that never conducts reads 0 like a good one, because the masks
       change a whole clock before the phases and a small divider lets the leg decay.
     - Major
     - 1 MHz test clock, mask timing at half a clock, sense bits latched half a clock after each
       phase change, divider of at least 1 MOhm (1.10 MOhm at ff_cold).
     - testmode bench (sequencer through d_cosim, 1 MHz, 50 pF on each output, no transducer),
       row test_signature at every corner: 00 10 00 01 00 everywhere. Fault
       leg_a_enable_swapped (leg A's pull-down chain enabled by the brake line, so its pull-down
       never conducts in test mode) reads 00 10 10 11 10; the same slip on leg B, run by hand,
       reads 00 10 00 01 01. Fault latch_one_step_early is caught by the logicbench row.
   * - R5
     - One gate of a diagonal leads the other, and until the late device conducts the early one
       pushes the other leg past a rail, forward-biasing a drain junction at every edge.
     - Major
     - Every predriver chain takes its input from the buffered shifter output, the chains are
       timed against each other, and each output carries 50 pF of MIM capacitance.
     - edge bench (row edge_excursion) at every corner, and burst bench (rows output_low and
       output_high).
   * - R6
     - With vddl ramping and the clock running, a shifter can hang between 1.4 and 0.6 V and
       both devices of a leg can conduct.
     - Major
     - A per-leg interlock in the first stage of each predriver chain. The control shifters
       default to masked and released when vddl is absent.
     - ramp bench at ss_cold and ff_cold (row ramp_overlap), peak vdd current printed; the
       judged records are cut to the vddl levels below 1.5 V at the full slope, and `make
       rampfull` compares them with the full ones.
   * - S1
     - Braking at the end of a burst, with C0 charged to vdd, drives the held leg to about
       -vdd/2.
     - Critical
     - Leg A stays on its pull-down while leg B drains C0 through a current-limited bleed for
       half a clock, and only then does the brake short both legs.
     - burst bench, rows output_low and output_high at every corner and both frequencies.
   * - S2
     - At the burst end the brake rises as the phase falls, so the dead time rests on the
       interlock alone and is not measured.
     - Major
     - The pull-ups are masked half a clock before the brake, and the brake is released half a
       clock before the first phase, so no burst edge depends on the interlock.
     - deadtime bench, which takes every gap of a short burst, its start and its brake.
   * - S3
     - The shifters are never required to flip at vdd 5.5 V with vddl 1.62 V, the weakest
       pull-down against the strongest PMOS.
     - Major
     - Pull-downs at over nine times the PMOS's W/L in both shifters.
     - lsflip bench at ss_cold with vdd 5.5 V, row ls_flip_high_vdd.
   * - N2
     - With the core extracted, a circuit slip planted in nop_cell or ls leaves the GDS as it
       was, so the whole circuit never sees it.
     - Major
     - The circuit slip is planted in a block that stays schematic (the half-bridge's hold
       capacitor), and the layout slip in the layout script. The inner core nets that a bench
       probes (phase18_a/b, delayed_a/b) are labelled on metal in the top cell.
     - Fault cm_hold_missing (row edge_excursion) in signoff/shadrv.toml and fault
       nor_contact_missing (lvs) in signoff/core.toml.
   * - N3
     - Replacing nop_cell and ls by the drawn core in the cell list would leave the block
       benches that instantiate them undefined, so ls_flip_high_vdd would fail.
     - Major
     - The core is the listed block that carries the layout, and nop_cell and ls stay listed as
       schematic-only cells.
     - lsflip bench, row ls_flip_high_vdd, run with the core drawn.
   * - N5
     - With the bleeds on in power-down, the low leg's bleed carries the other bleed's current
       in reverse, which could pull it below -0.3 V at ff_cold.
     - Major
     - It did (-0.43 V at ff_cold with the 70 um bleed, whose reverse drop follows its gate
       overdrive). The bleed's gate is now replica-biased a little above threshold, and the
       bleed is 1000/1, so it drains 6 to 15 mA forward with 0.11 to 0.17 V in reverse.
     - pdpeak bench, rows pd_peak_low and pd_peak_high at every corner.
   * - P1
     - The corners tie the resistor and capacitor models to the transistor process, so the
       ballast, hold capacitors and sense divider were never run at the opposite end.
     - Check
     - Run once outside CI with ss devices on low passives and ff devices on high ones, at both
       temperature ends and both supply ends. Every block works there and every figure is within
       its row. One rail excursion of 0.75 V was a tolerance artefact of the drive deck, which now
       runs at reltol=1e-4 (0.0017 V).
     - ``make crossings`` (sweeps/passives.toml), recorded in the design notes' crossing section.
   * - P2
     - pd asserted at the motional current's peak of a 40 kHz burst releases the transducer,
       which rings between the drain junctions (12 crossings, -0.66 V and vdd + 0.89 V,
       0.69 mA at tt).
     - Major
     - Both bleeds stay on while pd is asserted and vddl is present, and test mode keeps them
       off. The four output devices keep both power-down paths. The outputs are then held low
       in power-down.
     - pdpeak bench, rows pd_peak_low and pd_peak_high at every corner, 40 kHz; rows pdcurrent
       and ramp_overlap and the burst rows stay met.
   * - N1
     - Leg delays measured from the clock pin include about 2 ns of d_cosim bridges, logic and
       drivers that no block run sees, 6 % of the 36 ns leg delay at ff_cold.
     - Critical
     - Each leg's propagation delay is measured from its phase request at the analog top (req_a,
       req_b) to its 50 % crossing, in the transistor run and in the model alike.
     - model bench, row model_agreement at every corner (worst 0.43 %, ff_cold).
   * - N4
     - A pull-down that never conducts leaves its leg without a falling crossing, so no model
       figure is computed and the model bench cannot judge it.
     - Major
     - The open pull-down is R4's fault on test_signature. A separate finite slip, the last
       stage of a predriver's pull-down chain at a quarter of its width, moves the model's leg A
       rising delay from 41.79 to 42.00 ns at tt (transistors 41.93 to 42.35 ns).
     - Fault pulldown_stage_quarter, caught by edge_excursion (0.82 to 1.18 V against 0.3 V).
   * - D1
     - The drawn core placed channel B as channel A turned 180 degrees, which is point symmetry.
       The channels' centroids were 7 um (delay line) to 26 um (shifter pull-downs) apart, so a
       linear gradient parts them by twice that offset.
     - Major
     - Every matched device is split into halves, and both channels' halves form a cross-quad
       (a b / b a) about one centre, with end dummies and equal links on met2. Minimum-width
       devices keep their W/L at twice the L, and the delay line's long NMOS are split in length.
     - tests/test_centroid.py reads the gates from the GDS and prints every pair's offset (0.0 nm
       for all 32). signoff/core.toml (drc, lvs, channel rows), lsflip (ls_flip_high_vdd), nop,
       deadtime and the skew rows on the new extraction.
   * - D2
     - .ci/run installed into whichever python3 came first, and Debian's own interpreter
       refuses that, so CI stopped at once on a machine with only the system directories.
     - Minor
     - .ci/run installs python3-venv, builds build/ci/venv from /usr/bin/python3 and puts it
       first on PATH for every later step, so the benches' post steps run in it.
     - .ci/run on a clean clone with an empty HOME and PATH reduced to the system directories.
   * - D3
     - 4 of 240 skew runs reached their operating point only through the transient fallback,
       which can leave a latch between its states.
     - Minor
     - The whole-circuit decks set the core's ports and labelled nets and the top level's own
       nets with .nodeset from the initial levels.
     - skew at ss_cold and ff_cold, 30 samples, no fallback (design notes, section 7).
   * - D4
     - In power-down each bleed's replica drew 5 to 10 uA from vddl for as long as pd was high,
       so power-down drew more than idle (18.9 uA from vdd and vddl at tt, 125 C).
     - Major
     - A foot switch gated by the leg keeps the replica only while the leg is high, so a held leg's
       bleed sits at the bleed line's logic level with no static current. The 1.8 V PMOS of the
       core are high-threshold, as are those of the standard cells.
     - pdtotal bench, row pd_total_current (at most 2 uA at 125 C, 5.5 V, 1.98 V, every corner);
       pd_peak_low, pd_peak_high and the burst rows.
   * - B1
     - Listen released leg A about one clock after a 40 kHz burst, into about 2.35 mA of
       motional current: the leg would swing to about 8.9 V peak and clamp at its drain junctions
       for about 430 us. Releasing pd or rst_n with listen high does the same.
     - Critical
     - The logic holds the brake for 32 clocks after every burst end and every release of pd or
       rst_n before listen releases leg A (about 5 time constants at 40 kHz). damped selects 4
       clocks, for a burst whose ring the clock has driven out.
     - RTL testbench (release at exactly the 32nd and 4th edge, pd, rst_n and test in listen),
       reset test, logic bench; damp bench (its braked burst has listen high), rows listen_function, listen_output_low_40k,
       listen_output_low_300k and listen_output_high at every corner; fault
       listen_release_early (the hold cut to one clock) caught by listen_output_low_40k.
   * - B2
     - With the half-bridge extracted, the burst and pdpeak decks' device probes by name fail and
       void every burst and pdpeak run.
     - Critical
     - The decks save only pins. Junction current is read at the pin of one leg on a block bench.
     - burst and pdpeak with both legs extracted (function, output_low, output_high, pd_peak_low,
       pd_peak_high); junction bench.
   * - B3
     - A lone early device of a diagonal charges both 50 pF holds at about 4 mV/ps, so a finger
       spread budget of 1 ns would push a leg about 2 V past a rail.
     - Major
     - The diagonal's mean turn-on is budgeted at 30 ps at ff_cold, and both gates of the drawn
       leg are fed alike from the middle of one side.
     - deadtime bench, row diagonal_match at ff_cold; edge_excursion with both legs extracted.
   * - B4
     - One extracted transistor a finger would give about 690 output devices, and the ff_cold
       supply-ramp run would pass its time-out.
     - Major
     - 50 um fingers (71 transistors a leg), and the whole circuit simulates Magic's extraction
       with parallel fingers merged, 5 transistors a leg with every extracted capacitor.
     - ramp run at ff_cold with both legs extracted (26.5 minutes unmerged, 17.9 merged);
       CI's wall and CPU time.
   * - B5
     - A fault patched into a drawn block's schematic leaves the simulated extraction as it was,
       so it is never caught.
     - Major
     - cm_hold_missing removes the hold capacitor from the schematic and from the layout script,
       with ``build = "make layout"``. Once the predriver was drawn, pulldown_stage_quarter
       became the same kind of pair, patching spice/predriver.spice and layout/predriver.py.
     - The faults check of signoff/shadrv.toml (pulldown_stage_quarter read 1.135 V of rail
       excursion at ff_cold on a patched copy, against 0.3 V).
   * - M1
     - Marginal: the drive that stops the ring follows the load (about 3.5 inverted cycles at
       40 kHz, under one at 300 kHz), so one count cannot serve both frequencies.
     - Minor
     - The damping length is the bench's, a time fixed per frequency, and the blind time is judged
       at both.
     - damp bench, row damp_blind_ratio at 40 and 300 kHz at every corner, with damp_output_low,
       damp_output_high and damp_dead_time across the phase jump.
   * - M2
     - Marginal: minimum-size core devices split for common centroid keep their W/L at a larger
       gate area, which moves the shifters' flip at 5.5 V and 1.62 V and the non-overlap.
     - Minor
     - None needed after the rerun.
     - lsflip bench, row ls_flip_high_vdd at ss_cold; deadtime bench, row dead_time at every
       corner, on the common-centroid core.
   * - M3
     - Marginal: in listen the off pull-up PMOS leaks into the sense divider and may lift outp by
       about 0.1 V at 125 C.
     - Minor
     - None needed. The listen bench's pin sweep at ss_hot reads about 3 nA at 0 V against about
       1.1 MOhm, so outp rises by about 3 mV.
     - listen bench, rows listen_release_step and listen_pin_current at every corner.
   * - V1
     - The damp bench's 500 ns step faked the 40 kHz ring's cancellation; resolved, the drive
       left 131 uA.
     - Major
     - Drive set again on a step that halving moves under 10 %.
     - make dampstep; damp_blind_ratio.
