shadrv damp: blind time in listen after a braked burst and after a damped one
* ============================================================================
* damp.sp                      blind time, brake only and damped
* ============================================================================

.param fburst = 40e3

.include $ROOT/benches/lib/bvd.spice
.include $ROOT/benches/lib/drv18.spice
.include $ROOT/benches/lib/ctrl.spice
.include $ROOT/spice/core.spice
.include $ROOT/spice/shadrv.spice

.param period = {1 / fburst}
.param lm     = {fburst < 100e3 ? 158m : 2.81m}

* ----------------------------------------------------------------------------
* Damping drive
* ----------------------------------------------------------------------------
* After eight cycles the clock skips one rising edge, so the IP sees a low
* half as long as one whole clock and jump, and drives in anti-phase from
* then on. The drive ends damping after the skipped edge, on a shortened low
* half, where the burst's own stop edge masks the pull-ups. jump sets the
* phase of the anti-phase drive against the ring and damping its length, and
* together they null the motional current after the stop edge. They were set
* at tt on this bench's step and are the same at every corner. From the skipped edge at 40 kHz: clk
* rises at 12.74, 37.74 and 62.74 us and falls at 25.24, 50.24 and 75.24 us,
* en falls at 56.49 us, and the stop edge rises at 83.16 us. At 300 kHz: clk
* rises at 1.667 us and falls at 3.333 us, en falls at 0.833 us, and the stop
* edge rises at 3.7 us.
.param jump    = {fburst < 100e3 ? 0.24u : 0}
.param damping = {fburst < 100e3 ? 83.16u : 3.7u}
.param whole   = {floor((damping - jump) / period)}

* case timing
* The braked burst runs from reset as in the burst bench. The damped one
* starts 45 clocks later, three clocks after leg A's release.
.param second    = {45 * period}
.param skipped   = {second + 12 * period}
.param stop      = {skipped + damping}
.param last_fall = {skipped + (whole > 0.5 ? jump + whole * period : 0)}
.param en_fall   = {whole > 0.5 ? skipped + 0.25 * period + jump + (whole - 1) * period
+                                : skipped - 1.25 * period}

* supplies
Vsupply vdd  0 {vdd}
Vlogic  vddl 0 {vddl}

* ----------------------------------------------------------------------------
* Clock with a phase jump
* ----------------------------------------------------------------------------
* Three clocks, switched where all are low: the bench clock, the inverted one
* from the skipped edge on, and one from the shortened stop edge on.
Vclk1 clock1 0 pulse(0 {vddl} {period} 2n 2n {period / 2 - 2n} {period})
Vclk2 clock2 0 pulse(0 {vddl} {skipped + period / 2 + jump} 2n 2n {period / 2 - 2n} {period})
Vclk3 clock3 0 pulse(0 {vddl} {stop} 2n 2n {period / 2 - 2n} {period})
Bclk  clk_in 0 v = time < {skipped - period / 4} ? v(clock1)
+                : time < {(last_fall + stop) / 2} ? v(clock2) : v(clock3)

* clear, toggled once so that the logic sees a falling edge
Vrst  rst_in  0 pwl(0 0 {0.1 * period} 0 {0.1 * period + 2n} {vddl}
+                   {0.2 * period} {vddl} {0.2 * period + 2n} 0
+                   {0.3 * period} 0 {0.3 * period + 2n} {vddl})

* en high at eight rising edges for the braked burst, and through the damping
* for the second; damped rises with the second burst
Ven   en_in   0 pwl(0 0 {2.75 * period} 0 {2.75 * period + 2n} {vddl}
+                   {10.75 * period} {vddl} {10.75 * period + 2n} 0
+                   {second + 2.75 * period} 0 {second + 2.75 * period + 2n} {vddl}
+                   {en_fall} {vddl} {en_fall + 2n} 0)
Vdmp  damped_in 0 pwl(0 0 {second + 2.75 * period} 0 {second + 2.75 * period + 2n} {vddl})
Vlsn  listen_in 0 {vddl}
Vpd   pd_in   0 0
Vtest test_in 0 0

* ----------------------------------------------------------------------------
* Pins, logic, driver and transducer
* ----------------------------------------------------------------------------
* As in the closed-loop fixture, whose fixed clock this bench replaces.
Epins vpins 0 vddl 0 1
Xdclk clk_in    clk    vpins 0 drv18
Xden  en_in     en     vpins 0 drv18
Xdpd  pd_in     pd     vpins 0 drv18
Xdtst test_in   test   vpins 0 drv18
Xdrst rst_in    rst_n  vpins 0 drv18
Xdlsn listen_in listen vpins 0 drv18
Xddmp damped_in damped vpins 0 drv18

Xctrl clk en pd test rst_n listen damped sense_a sense_b req_a req_b enable_p enable_n brake bleed
+ sig9 sig8 sig7 sig6 sig5 sig4 sig3 sig2 sig1 sig0 done vddl 0 ctrl
Xdut  req_a req_b enable_p enable_n brake bleed sense_a sense_b outp outn vdd vddl 0 shadrv
Xload outp outn bvd lm={lm}

.nodeset v(xdut.phase_a)=0 v(xdut.phase_b)=0
+ v(xdut.xcore.phase18_a)=0 v(xdut.xcore.phase18_b)=0
+ v(xdut.xcore.delayed_a)=0 v(xdut.xcore.delayed_b)=0
+ v(xdut.en_p)=0 v(xdut.en_p_b)={vdd} v(xdut.en_n)=0 v(xdut.en_n_b)={vdd}
+ v(xdut.brk)=0 v(xdut.brk_b)={vdd}
+ v(xdut.gpa)={vdd} v(xdut.gna)=0 v(xdut.gpb)={vdd} v(xdut.gnb)=0

* Twenty clocks past the stop edge: release after five, then fifteen in listen.
* The maximum step, a period over divisions, resolves the motional ring:
* halving it (refine = 2) moves the motional current after the stop edge by
* under 10 % at every corner and both frequencies (make dampstep).
.param divisions = {fburst < 100e3 ? 1280 : 100}
.param refine    = 1
.save v(outp) v(outn) v(xdut.gpa) v(xdut.gna) v(xdut.gpb) v(xdut.gnb) v(vdd) v(damped) i(l.xload.lm)
.tran 10n {stop + 20 * period} 0 {period / divisions / refine}

.control
run
let outp   = v(outp)
let outn   = v(outn)
let gpa    = v(xdut.gpa)
let gna    = v(xdut.gna)
let gpb    = v(xdut.gpb)
let gnb    = v(xdut.gnb)
let vdd    = v(vdd)
let damped = v(damped)
let im     = i(l.xload.lm)
set wr_singlescale
set wr_vecnames
wrdata damp.txt outp outn gpa gna gpb gnb vdd damped im
.endc
.end
