* ============================================================================
* openloop_hv.spice            shadrv_hv under steady phase drive
* ============================================================================
* Needs the parameters fburst and start. The phase requests swap at fburst
* from start on. Before that leg B is high, so C0 already holds -vddh and the
* first edge is a whole one.

.include $ROOT/benches/lib/drv18.spice
.include $ROOT/benches/lib/bvd.spice
.include $ROOT/spice/core.spice
.include $ROOT/spice/shadrv_hv.spice

.param period = {1 / fburst}
.param lm     = {fburst < 100e3 ? 158m : 2.81m}

* supplies
Vhigh   vddh 0 {vddh}
Vsupply vdd  0 {vdd}
Vlogic  vddl 0 {vddl}

* phase requests and static controls through standard-cell drivers
Vclk  clk  0 pulse(0 {vddl} {start} 1n 1n {period / 2 - 1n} {period})
Vclkb clkb 0 pulse({vddl} 0 {start} 1n 1n {period / 2 - 1n} {period})
Xdra  clk  req_a    vddl 0 drv18
Xdrb  clkb req_b    vddl 0 drv18
Xdep  vddl enable_p vddl 0 drv18
Xden  vddl enable_n vddl 0 drv18
Xdbk  0    brake    vddl 0 drv18
Xdbl  0    bleed    vddl 0 drv18

* driver, transducer, tester-side sense inputs
Xdut  req_a req_b enable_p enable_n brake bleed sense_a sense_b outp outn vddh vdd vddl 0 shadrv_hv
Xload outp outn bvd lm={lm}
Csa   sense_a 0 2f
Csb   sense_b 0 2f

* latch state at time zero
* Set from the levels before start (leg A low, leg B high) on the core's ports
* and the top's own nets, as in the open-loop bench of shadrv. vfl starts at
* its regulated level and the hold released.
.nodeset v(xdut.phase_a)=0 v(xdut.phase_b)={vdd}
+ v(xdut.xcore.phase18_a)=0 v(xdut.xcore.phase18_b)={vddl}
+ v(xdut.xcore.delayed_a)=0 v(xdut.xcore.delayed_b)={vddl}
+ v(xdut.en_p)={vdd} v(xdut.en_p_b)=0 v(xdut.en_n)={vdd} v(xdut.en_n_b)=0
+ v(xdut.brk)=0 v(xdut.brk_b)={vdd}
+ v(xdut.vfl)={vddh - vdd} v(xdut.holdp)={vddh} v(xdut.regen)={vdd}
+ v(xdut.gpa)={vddh} v(xdut.gna)={vdd} v(xdut.gpb)={vddh - vdd} v(xdut.gnb)=0
+ v(outp)=0 v(outn)={vddh} v(sense_a)=0 v(sense_b)={vddl}
