* ============================================================================
* pins_hv.spice                clock, clear and pin drivers around shadrv_hv
* ============================================================================
* Needs the parameter period and bench sources on nodes en_in, pd_in,
* test_in, listen_in and damped_in. Rising clock edges fall at (k + 1) periods.

.include $ROOT/benches/lib/drv18.spice
.include $ROOT/benches/lib/ctrl.spice
.include $ROOT/spice/core.spice
.include $ROOT/spice/shadrv_hv.spice

* clock, and a clear that toggles once so that the logic sees a falling edge
Vclk  clk_in  0 pulse(0 {vddl} {period} 2n 2n {period / 2 - 2n} {period})
Vrst  rst_in  0 pwl(0 0 {0.1 * period} 0 {0.1 * period + 2n} {vddl}
+                   {0.2 * period} {vddl} {0.2 * period + 2n} 0
+                   {0.3 * period} 0 {0.3 * period + 2n} {vddl})

* pins through standard-cell drivers on a tester supply that follows vddl
Epins vpins 0 vddl 0 1
Xdclk clk_in  clk   vpins 0 drv18
Xden  en_in   en    vpins 0 drv18
Xdpd  pd_in   pd    vpins 0 drv18
Xdtst test_in test  vpins 0 drv18
Xdrst rst_in  rst_n vpins 0 drv18
Xdlsn listen_in listen vpins 0 drv18
Xddmp damped_in damped vpins 0 drv18

* logic and driver
Xctrl clk en pd test rst_n listen damped sense_a sense_b req_a req_b enable_p enable_n brake bleed
+ sig9 sig8 sig7 sig6 sig5 sig4 sig3 sig2 sig1 sig0 done vddl 0 ctrl
Xdut  req_a req_b enable_p enable_n brake bleed sense_a sense_b outp outn vddh vdd vddl 0 shadrv_hv

* latch state at time zero, every output of the logic low
.nodeset v(xdut.phase_a)=0 v(xdut.phase_b)=0
+ v(xdut.xcore.phase18_a)=0 v(xdut.xcore.phase18_b)=0
+ v(xdut.xcore.delayed_a)=0 v(xdut.xcore.delayed_b)=0
+ v(xdut.en_p)=0 v(xdut.en_p_b)={vdd} v(xdut.en_n)=0 v(xdut.en_n_b)={vdd}
+ v(xdut.brk)=0 v(xdut.brk_b)={vdd}
+ v(xdut.vfl)={vddh - vdd}
+ v(xdut.gpa)={vddh} v(xdut.gna)=0 v(xdut.gpb)={vddh} v(xdut.gnb)=0
