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

.ends core
