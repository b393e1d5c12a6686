branch: pull-up and pull-down branch resistance of one leg at mid-swing
* ============================================================================
* branch.sp                    leg branch resistance ratio at mid-swing
* ============================================================================

* ----------------------------------------------------------------------------
* One leg a branch, out held at vdd/2, gates fully driven
* ----------------------------------------------------------------------------
Vdd   vdd  0 {vdd}
Vhi   hi   0 {vdd}
Vlo   lo   0 0
Vup   outu 0 {vdd / 2}
Vdn   outd 0 {vdd / 2}

* pull-up on (gp low), pull-down off, bleed off
XUP   lo lo lo outu vdd 0 halfbridge
* pull-down on (gn high), pull-up off, bleed off
XDN   hi hi lo outd vdd 0 halfbridge

.op

.control
run
let r_up_ohm   = v(outu) / i(Vup)
let r_down_ohm = v(outd) / (-i(Vdn))
let ratio_up_down = r_up_ohm / r_down_ohm
print r_up_ohm r_down_ohm ratio_up_down
.endc

.end
