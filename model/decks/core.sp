model core: request to phase delays of the drawn core, both paths
* ============================================================================
* core.sp                      core delays for the model
* ============================================================================

.include $HEADER
.include $NETLIST
.include $ROOT/benches/lib/drv18.spice

.option reltol=1e-4

* ----------------------------------------------------------------------------
* Supplies and requests
* ----------------------------------------------------------------------------
* A alone, B alone, then two handovers in each direction as in operation.
Vdd  vdd  0 {vdd}
Vddl vddl 0 {vddl}
Vra  src_a 0 pwl(0 0 200n 0 201n {vddl} 400n {vddl} 401n 0
+                 800n 0 801n {vddl} 1000n {vddl} 1001n 0)
Vrb  src_b 0 pwl(0 0 600n 0 601n {vddl} 800n {vddl} 801n 0
+                 1000n 0 1001n {vddl} 1200n {vddl} 1201n 0)
Xdra src_a req_a vddl 0 drv18
Xdrb src_b req_b vddl 0 drv18

* ----------------------------------------------------------------------------
* Core loaded as at the top
* ----------------------------------------------------------------------------
Xcore  req_a req_b phase_a phase_b vddl vdd 0 core
Xpda   phase_a phase_b vdd vdd 0 gpa gna vdd 0 predriver
Xpdb   phase_b phase_a vdd vdd 0 gpb gnb vdd 0 predriver
Cw_pha phase_a 0 {cw_phase}
Cw_phb phase_b 0 {cw_phase}

.control
save v(req_a) v(req_b) v(xcore.phase18_a) v(xcore.phase18_b) v(xcore.delayed_a)
+    v(xcore.delayed_b) v(phase_a) v(phase_b) v(vdd) v(vddl)
tran 0.1n 1400n 0 0.1n
let req_a     = v(req_a)
let req_b     = v(req_b)
let phase18_a = v(xcore.phase18_a)
let phase18_b = v(xcore.phase18_b)
let delayed_a = v(xcore.delayed_a)
let delayed_b = v(xcore.delayed_b)
let phase_a   = v(phase_a)
let phase_b   = v(phase_b)
let vdd       = v(vdd)
let vddl      = v(vddl)
set wr_singlescale
set wr_vecnames
wrdata core.txt req_a req_b phase18_a phase18_b delayed_a delayed_b phase_a phase_b vdd vddl
quit
.endc
.end
