shadrv listen: release step, echo loss and pin current with leg A released
* ============================================================================
* listen.sp                    leg A released into listen, open loop
* ============================================================================

.param release = 2u

.include $ROOT/benches/lib/drv18.spice
.include $ROOT/spice/core.spice
.include $ROOT/spice/shadrv.spice

* supplies
Vsupply vdd  0 {vdd}
Vlogic  vddl 0 {vddl}

* ----------------------------------------------------------------------------
* Controls
* ----------------------------------------------------------------------------
* The transient starts braked and releases leg A as the logic does, req_a
* rising and the brake falling at one edge. The operating points of the AC
* and DC analyses take the dc values, which are the listen state.
Vreqa  req_a_in 0 dc {vddl} pwl(0 0 {release} 0 {release + 2n} {vddl})
Vbrake brake_in 0 dc 0      pwl(0 {vddl} {release} {vddl} {release + 2n} 0)
Xdra  req_a_in req_a    vddl 0 drv18
Xdrb  0        req_b    vddl 0 drv18
Xdep  0        enable_p vddl 0 drv18
Xden  vddl     enable_n vddl 0 drv18
Xdbk  brake_in brake    vddl 0 drv18
Xdbl  0        bleed    vddl 0 drv18

Xdut  req_a req_b enable_p enable_n brake bleed sense_a sense_b outp outn vdd vddl 0 shadrv
Csa   sense_a 0 2f
Csb   sense_b 0 2f

* ----------------------------------------------------------------------------
* Transducer with an echo in its motional branch, and one alone
* ----------------------------------------------------------------------------
C0     outp  outn  1n
Rm     outp  m1    2k
Lm     m1    m2    158m
Cm     m2    m3    0.1n
Vecho  m3    outn  dc 0 ac 1m

C0a    alone 0     1n
Rma    alone a1    2k
Lma    a1    a2    158m
Cma    a2    a3    0.1n
Vechoa a3    0     dc 0 ac 1m
* a DC path for the operating point, far above C0's 4 kOhm at 40 kHz
Ralone alone 0     1g

* pin source, on outp only for the DC sweep
Rpin  outp  pin  1e12
Vpin  pin   0    dc 0

* braked state at time zero
.nodeset v(xdut.phase_a)=0 v(xdut.phase_b)=0
+ v(xdut.xcore.phase18_a)=0 v(xdut.xcore.phase18_b)=0
+ v(xdut.xcore.delayed_a)=0 v(xdut.xcore.delayed_b)=0
+ v(xdut.en_p)=0 v(xdut.en_p_b)={vdd} v(xdut.en_n)={vdd} v(xdut.en_n_b)=0
+ v(xdut.brk)={vdd} v(xdut.brk_b)=0
+ v(xdut.gpa)={vdd} v(xdut.gna)={vdd} v(xdut.gpb)={vdd} v(xdut.gnb)={vdd}
+ v(outp)=0 v(outn)=0

.save v(outp) v(outn) v(alone) v(xdut.gna) v(vdd) i(vpin)

.control
* release step, to 10 us after leg A's release at 2 us
tran 1n 12u 0 10n
let outp = v(outp)
let gna  = v(xdut.gna)
let vdd  = v(vdd)
set wr_singlescale
set wr_vecnames
wrdata listen_step.txt outp gna vdd

* echo at 39, 40 and 41 kHz, in listen and at the transducer alone
ac lin 3 39k 41k
let loaded = mag(v(outp) - v(outn))
let alone  = mag(v(alone))
wrdata listen_echo.txt loaded alone

* current into outp in listen, at both ends of the echo range
alter rpin = 1
dc Vpin -0.2 0.2 0.1
let vout = v(outp)
let iin  = -i(vpin)
wrdata listen_pin.txt vout iin
.endc
.end
