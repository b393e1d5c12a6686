shadrv junction: current into one leg's out pin with its devices off, swept past both rails
* ============================================================================
* junction.sp                  junction current at the out pin
* ============================================================================

.include $ROOT/spice/halfbridge.spice

* supply
Vsupply vdd 0 {vdd}

* output devices and bleed off
Vgp    gp    0 {vdd}
Vgn    gn    0 0
Vbleed bleed 0 0

Xdut gp gn bleed out vdd 0 halfbridge

* pin source through a small series resistance
Vpin drive 0 0
Rpin drive out 1

* The step is fine because the figures are read between points of an
* exponential.
.save v(out) i(vpin) v(vdd)
.dc Vpin -0.4 {vdd + 0.4} 1m

.control
run
let vout = v(out)
let iout = -i(vpin)
let vdd  = v(vdd)
set wr_singlescale
set wr_vecnames
wrdata junction.txt vout iout vdd
.endc
.end
