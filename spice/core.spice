* ============================================================================
* core.spice                   non-overlap generator and phase shifters
* ============================================================================

.subckt core req_a req_b phase_a phase_b vddl vdd vss

* ----------------------------------------------------------------------------
* Non-overlap generator
* ----------------------------------------------------------------------------
Xnop_a req_a delayed_b phase18_a delayed_a vddl vss nop_cell
Xnop_b req_b delayed_a phase18_b delayed_b vddl vss nop_cell

* ----------------------------------------------------------------------------
* Phase shifters
* ----------------------------------------------------------------------------
Xls_a phase18_a phase_a phasebar_a vddl vdd vss ls
Xls_b phase18_b phase_b phasebar_b vddl vdd vss ls

* ----------------------------------------------------------------------------
* Wire-load estimates
* ----------------------------------------------------------------------------
* 2 fF plus 0.2 fF/um of estimated route in the common-centroid placement.
* Removed once the core is drawn and extracted.
Cwire_req_a      req_a      vss 4f    $ wire-load estimate, 10 um to the cell edge
Cwire_req_b      req_b      vss 4f    $ wire-load estimate, 10 um to the cell edge
Cwire_delayed_a  delayed_a  vss 8f    $ wire-load estimate, 30 um across the centroid
Cwire_delayed_b  delayed_b  vss 8f    $ wire-load estimate, 30 um across the centroid
Cwire_phase18_a  phase18_a  vss 5f    $ wire-load estimate, 15 um to the shifter
Cwire_phase18_b  phase18_b  vss 5f    $ wire-load estimate, 15 um to the shifter
Cwire_phase_a    phase_a    vss 4f    $ wire-load estimate, 10 um to the cell edge
Cwire_phase_b    phase_b    vss 4f    $ wire-load estimate, 10 um to the cell edge
Cwire_phasebar_a phasebar_a vss 4f    $ wire-load estimate, matches phase_a
Cwire_phasebar_b phasebar_b vss 4f    $ wire-load estimate, matches phase_b

.ends core
