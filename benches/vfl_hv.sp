shadrv_hv vfl: vddh - vfl against vdd, idle in each phase and over a 300 kHz burst
* ============================================================================
* vfl_hv.sp                    floating rail of shadrv_hv, idle and burst
* ============================================================================

.param fburst = 300e3
.param period = {1 / fburst}
.param lm     = 2.81m

* both phases low, then phase a, then phase b, each held 10 us, then the
* clock runs from tburst to the end
.param tidle  = 10u
.param tburst = {3 * tidle}
.param cycles = 6

.include $ROOT/benches/lib/drv18.spice
.include $ROOT/benches/lib/bvd.spice
.include $ROOT/spice/core.spice
.include $ROOT/spice/shadrv_hv.spice

* supplies
Vhigh   vddh 0 {vddh}
Vsupply vdd  0 {vdd}
Vlogic  vddl 0 {vddl}

* ----------------------------------------------------------------------------
* Phase requests
* ----------------------------------------------------------------------------

* Each request is its held level in series with the running clock. Both
* clocks rest low before tburst, so the core sees the held levels alone.
Vhlda hold_a 0    pwl(0 0 {tidle} 0 {tidle + 1n} {vddl} {2 * tidle} {vddl} {2 * tidle + 1n} 0)
Vclka clk_a hold_a pulse(0 {vddl} {tburst} 1n 1n {period / 2 - 1n} {period})
Vhldb hold_b 0    pwl(0 0 {2 * tidle + 100n} 0 {2 * tidle + 101n} {vddl} {3 * tidle - 1u} {vddl}
+                     {3 * tidle - 1u + 1n} 0)
Vclkb clk_b hold_b pulse(0 {vddl} {tburst + period / 2} 1n 1n {period / 2 - 1n} {period})
Xdra  clk_a req_a    vddl 0 drv18
Xdrb  clk_b req_b    vddl 0 drv18
Xdep  vddl  enable_p vddl 0 drv18
Xden  vddl  enable_n vddl 0 drv18
Xdbk  0     brake    vddl 0 drv18
Xdbl  0     bleed    vddl 0 drv18

* driver, transducer, tester-side sense inputs
Xdut  req_a req_b enable_p enable_n brake bleed sense_a sense_b outp outn vddh vdd vddl 0 shadrv_hv
Xload outp outn bvd lm={lm}
Csa   sense_a 0 2f
Csb   sense_b 0 2f

* latch state at time zero, both phases low and vfl at its regulated level
.nodeset v(xdut.phase_a)=0 v(xdut.phase_b)=0
+ v(xdut.xcore.phase18_a)=0 v(xdut.xcore.phase18_b)=0
+ v(xdut.xcore.delayed_a)=0 v(xdut.xcore.delayed_b)=0
+ v(xdut.en_p)={vdd} v(xdut.en_p_b)=0 v(xdut.en_n)={vdd} v(xdut.en_n_b)=0
+ v(xdut.brk)=0 v(xdut.brk_b)={vdd}
+ v(xdut.vfl)={vddh - vdd} v(xdut.holdp)={vddh} v(xdut.regen)={vdd}
+ v(xdut.gpa)={vddh} v(xdut.gna)=0 v(xdut.gpb)={vddh} v(xdut.gnb)=0
+ v(outp)=0 v(outn)=0 v(sense_a)=0 v(sense_b)=0

.save v(vddh) v(vdd) v(xdut.vfl) v(outp) v(outn)
.tran 10n {tburst + cycles * period} 0 {period / 50}

.control
run
let offset = v(vddh) - v(xdut.vfl) - v(vdd)

* ----------------------------------------------------------------------------
* Idle windows, the last half of each held state
* ----------------------------------------------------------------------------

* windows in us for tidle = 10 us and six cycles at 300 kHz
meas tran low_max  max offset from=5u  to=10u
meas tran low_min  min offset from=5u  to=10u
meas tran a_max    max offset from=15u to=20u
meas tran a_min    min offset from=15u to=20u
meas tran b_max    max offset from=25u to=29u
meas tran b_min    min offset from=25u to=29u

* ----------------------------------------------------------------------------
* Burst, every edge included
* ----------------------------------------------------------------------------

meas tran burst_max max offset from=30u to=50u
meas tran burst_min min offset from=30u to=50u

* phase a high reads outp near vddh, phase b high outn
meas tran outp_a_v find v(outp) at=19u
meas tran outn_b_v find v(outn) at=28u

compose held_low   values low_max low_min
compose held_a     values a_max a_min
compose held_b     values b_max b_min
compose held_burst values burst_max burst_min
let vfl_low_v   = vecmax(abs(held_low))
let vfl_a_v     = vecmax(abs(held_a))
let vfl_b_v     = vecmax(abs(held_b))
let vfl_burst_v = vecmax(abs(held_burst))
compose every values vfl_low_v vfl_a_v vfl_b_v vfl_burst_v
let vfl_max_v   = vecmax(every)
print vfl_low_v vfl_a_v vfl_b_v vfl_burst_v vfl_max_v
print low_min low_max a_min a_max b_min b_max burst_min burst_max outp_a_v outn_b_v
.endc
.end
