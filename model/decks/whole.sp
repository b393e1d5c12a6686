model whole: leg delays of the whole circuit under steady phase drive
* ============================================================================
* whole.sp                     whole-circuit leg delays
* ============================================================================

.include $HEADER
.include $NETLIST
.include $ROOT/benches/lib/drv18.spice
.include $ROOT/benches/lib/bvd.spice
.include $ROOT/spice/shadrv.spice

* At ss_cold the default 1 pA current tolerance lost the step at a clock edge
* while leg A sat a few millivolts above ground; 100 pA clears it, as in the
* pdpeak deck, and moves no leg delay by more than 0.01 ns.
.option reltol=1e-4 abstol=1e-10

.param period = {1 / fburst}
.param lm     = {fburst < 100e3 ? 158m : 2.81m}

* ----------------------------------------------------------------------------
* Supplies, requests and static controls
* ----------------------------------------------------------------------------
* Leg B is high until start, so C0 holds -vdd and the first edge is whole.
Vsupply vdd  0 {vdd}
Vlogic  vddl 0 {vddl}
Vclk    clk  0 pulse(0 {vddl} {start} 1n 1n {period / 2 - 1n} {period})
Vclkb   clkb 0 pulse({vddl} 0 {start} 1n 1n {period / 2 - 1n} {period})
Xdra    clk  req_a    vddl 0 drv18
Xdrb    clkb req_b    vddl 0 drv18
Xdep    vddl enable_p vddl 0 drv18
Xden    vddl enable_n vddl 0 drv18
Xdbk    0    brake    vddl 0 drv18
Xdbl    0    bleed    vddl 0 drv18

* ----------------------------------------------------------------------------
* Driver and transducer
* ----------------------------------------------------------------------------
Xdut  req_a req_b enable_p enable_n brake bleed sense_a sense_b outp outn vdd vddl 0 shadrv
Xload outp outn bvd lm={lm}
Csa   sense_a 0 2f
Csb   sense_b 0 2f

.save v(req_a) v(req_b) v(outp) v(outn) v(vdd) v(vddl)
.tran 1n {start + (cycles + 0.3) * period} 0 {step}

.control
run
let req_a = v(req_a)
let req_b = v(req_b)
let outp  = v(outp)
let outn  = v(outn)
let vdd   = v(vdd)
let vddl  = v(vddl)
set wr_singlescale
set wr_vecnames
wrdata whole.txt req_a req_b outp outn vdd vddl
quit
.endc
.end
