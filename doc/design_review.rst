=====================
shadrv design review
=====================

The plan was reviewed before any circuit was designed, and again after a second reading of the
plan against the specification. Each finding below holds for the plan as it stood. The table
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
     - burst bench at 40 and 300 kHz, counting through 0.8 ms after the burst, rows function and
       function_typical, which also prints the peak drain-junction current of the six devices
       on the pads (diode_peak_ua). ``make pdpeak`` asserts pd in the middle of the eighth
       40 kHz cycle: the bridge then rings between the junctions as predicted (12 crossings,
       outputs at -0.66 V and vdd + 0.89 V, 0.69 mA of junction current at tt). That case is
       still open and listed.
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
     - Not built yet: the sequencer and the testmode bench, with a pull-down held off in a copy
       of the circuit for each leg.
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
     - ramp bench at ss_cold and ff_cold (row ramp_overlap), peak vdd current printed.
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
