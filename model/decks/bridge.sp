model bridge: branch resistance, off-state capacitance and bleed of a half-bridge
* ============================================================================
* bridge.sp                    half-bridge branches for the model
* ============================================================================

.include $HEADER
.include $NETLIST
.include $ROOT/benches/lib/drv18.spice

.option reltol=1e-4

* ----------------------------------------------------------------------------
* Supplies, gate levels and bleed lines
* ----------------------------------------------------------------------------
Vdd  vdd  0 {vdd}
Vddl vddl 0 {vddl}
Vhi  hi   0 {vdd}
Vlo  lo   0 0
Vbl  bleed_src 0 pwl(0 0 1u 0 1.001u {vddl} 11u {vddl} 11.001u 0)
Xdbs vddl      bleed_on   vddl 0 drv18
Xdbl bleed_src bleed_step vddl 0 drv18

* ----------------------------------------------------------------------------
* Half-bridges in each state
* ----------------------------------------------------------------------------
* Each output has its own zero-volt source on the swept node, so the branch
* currents read apart. The stepped bleed sits at mid-supply for its timing.
Xup    lo lo lo         out_up    vdd 0 halfbridge
Xdown  hi hi lo         out_down  vdd 0 halfbridge
Xoff   hi lo lo         out_off   vdd 0 halfbridge
Xbleed hi lo bleed_on   out_bleed vdd 0 halfbridge
Xstep  hi lo bleed_step out_step  vdd 0 halfbridge
Vforce force 0 dc {vdd / 2} ac 1
Vup    force out_up    0
Vdown  force out_down  0
Voff   force out_off   0
Vbleed force out_bleed 0
Vstep  out_step 0 {vdd / 2}

.control
save all

* branch and bleed currents over the output range
dc vforce -0.5 6 0.05
let vout   = v(force)
let iup    = i(vup)
let idown  = i(vdown)
let ibleed = i(vbleed)
set wr_singlescale
set wr_vecnames
wrdata bridge_dc.txt vout iup idown ibleed

* capacitance of a leg with both switches off, at mid-supply
ac lin 1 1meg 1meg
let coff = imag(i(voff)) / (2 * pi * 1meg)
print coff > bridge_ac.txt

* bleed turn-on and turn-off at mid-supply
tran 10n 21u 0 10n
let bleed = v(bleed_step)
let isink = -i(vstep)
let vddl  = v(vddl)
wrdata bridge_tran.txt bleed isink vddl
quit
.endc
.end
