ratings_hv: largest terminal voltages of every device of the vddh leg
* ============================================================================
* ratings_hv.sp                vddh leg device voltages over its cases
* ============================================================================

.param edge=2n

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* vdd leaves from 5.3 us with the leg high, and the bleed line comes on once
* it is gone, as with pd asserted and vdd absent.
Vddh  vddh 0 {vddh}
Vdd   vdd  0 pwl(0 {vdd} 5.3u {vdd} 5.8u 0)
Vmid  mid  0 {vddh / 2}

* ----------------------------------------------------------------------------
* Gate and bleed drive
* ----------------------------------------------------------------------------
* Two edge pairs, the burst-end drain from 0.9 us, the leg driven high again
* at 2.5 us, the power-down drain from 3 us, and high once more from 5 us
* until vdd goes.
Vgp   gp    0 pwl(0 {vddh}
+ {25n}       {vddh}       {25n+edge}       {vddh - vdd}
+ {300n}      {vddh - vdd} {300n+edge}      {vddh}
+ {605n}      {vddh}       {605n+edge}      {vddh - vdd}
+ {900n}      {vddh - vdd} {900n+edge}      {vddh}
+ {2.5u}      {vddh}       {2.5u+edge}      {vddh - vdd}
+ {3u}        {vddh - vdd} {3u+edge}        {vddh}
+ {5u}        {vddh}       {5u+edge}        {vddh - vdd}
+ {5.4u}      {vddh - vdd} {5.4u+edge}      {vddh})
Vgn   gn    0 pwl(0 {vdd}
+ {20n}       {vdd}        {20n+edge}       0
+ {305n}      0            {305n+edge}      {vdd}
+ {600n}      {vdd}        {600n+edge}      0)
Vbl   bleed 0 pwl(0 0
+ {905n}      0            {905n+1n}        {vddl}
+ {2.45u}     {vddl}       {2.45u+1n}       0
+ {3.005u}    0            {3.005u+1n}      {vddl}
+ {4.95u}     {vddl}       {4.95u+1n}       0
+ {5.9u}      0            {5.9u+1n}        {vddl})

* ----------------------------------------------------------------------------
* Leg and load
* ----------------------------------------------------------------------------
* Each push holds the leg 0.3 V past a rail for 50 ns against its own
* branch, as the diagonal's lead and the burst end may.
XDUT  gp gn bleed out vddh vdd 0 halfbridge_hv
Cload out mid 1n
Vwhi  whi 0 pwl(0 0 200n 0 201n 1 250n 1 251n 0)
Vwlo  wlo 0 pwl(0 0 500n 0 501n 1 550n 1 551n 0)
Bpush 0 out i = 10 * (v(whi) * ({vddh} + 0.3 - v(out)) + v(wlo) * (-0.3 - v(out)))

.control
save out gp gn vdd vddh bleed
+ xdut.drain_p xdut.drain_n xdut.bias xdut.foot xdut.fsg xdut.casc
tran 0.1n 6.5u 0 0.2n

* elementwise larger and smaller of two vectors
define vmax(a, b) (a + b + abs(a - b)) / 2
define vmin(a, b) (a + b - abs(a - b)) / 2

let outp  = v(out)
let dp    = v(xdut.drain_p)
let dn    = v(xdut.drain_n)
let bias  = v(xdut.bias)
let foot  = v(xdut.foot)
let fsg   = v(xdut.fsg)
let casc  = v(xdut.casc)
let vh    = v(vddh)
let vd    = v(vdd)

* NMOS take the lower channel terminal as source, PMOS the higher
* Body-source is the size of the source's step from the body, either way.
let mp_vgs = vecmax(vmax(vh, dp) - v(gp))
let mp_vbs = vecmax(abs(vmax(vh, dp) - vh))
let mp_vds = vecmax(abs(vh - dp))
let mn_vgs = vecmax(v(gn) - vmin(dn, 0))
let mn_vbs = vecmax(abs(vmin(dn, 0)))
let mn_vds = vecmax(abs(dn))
let md_vgs = vecmax(bias - vmin(bias, foot))
let md_vbs = vecmax(abs(vmin(bias, foot)))
let md_vds = vecmax(abs(bias - foot))
let ms_vgs = vecmax(fsg - vmin(foot, 0))
let ms_vbs = vecmax(abs(vmin(foot, 0)))
let ms_vds = vecmax(abs(foot))
let mb_vgs = vecmax(bias - vmin(casc, 0))
let mb_vbs = vecmax(abs(vmin(casc, 0)))
let mb_vds = vecmax(abs(casc))
let mc_vgs = vecmax(vd - vmin(outp, casc))
let mc_vbs = vecmax(abs(vmin(outp, casc)))
let mc_vds = vecmax(abs(outp - casc))
let mg_vgs = vecmax(vd - vmin(outp, fsg))
let mg_vbs = vecmax(abs(vmin(outp, fsg)))
let mg_vds = vecmax(abs(outp - fsg))
let hold_v = vecmax(abs(outp))
let out_max_v = vecmax(outp)
let out_min_v = vecmin(outp)

print mp_vgs mp_vbs mp_vds mn_vgs mn_vbs mn_vds
print md_vgs md_vbs md_vds ms_vgs ms_vbs ms_vds
print mb_vgs mb_vbs mb_vds mc_vgs mc_vbs mc_vds
print mg_vgs mg_vbs mg_vds hold_v out_max_v out_min_v

* every device's largest figure against the ratings
let worst_vgs = vecmax(vmax(vmax(vmax(mp_vgs, mn_vgs), vmax(md_vgs, ms_vgs)), vmax(vmax(mb_vgs, mc_vgs), mg_vgs)))
let worst_vbs = vecmax(vmax(vmax(vmax(mp_vbs, mn_vbs), vmax(md_vbs, ms_vbs)), vmax(vmax(mb_vbs, mc_vbs), mg_vbs)))
let worst_vds = vecmax(vmax(vmax(vmax(mp_vds, mn_vds), vmax(md_vds, ms_vds)), vmax(vmax(mb_vds, mc_vds), mg_vds)))
print worst_vgs worst_vbs worst_vds
.endc

.end
