branch_hv: branch resistances and edge current of the vddh leg
* ============================================================================
* branch_hv.sp                 vddh leg branch resistance and edge peak
* ============================================================================

.include $ROOT/benches/lib/bvd.spice

.param swap=20n edge=2n gap=5n

* ----------------------------------------------------------------------------
* Branches at mid-swing, gates fully driven, bleed off
* ----------------------------------------------------------------------------
Vddh  vddh 0 {vddh}
Vdd   vdd  0 {vdd}
Vfl   fl   0 {vddh - vdd}
Vlo   lo   0 0
Vup   outu 0 {vddh / 2}
Vdn   outd 0 {vddh / 2}

XUP   fl   lo  lo outu vddh vdd 0 halfbridge_hv
XDN   vddh vdd lo outd vddh vdd 0 halfbridge_hv

* ----------------------------------------------------------------------------
* Edge: leg A low to high, leg B high to low, on the 300 kHz load
* ----------------------------------------------------------------------------
* Each leg's vddh pin carries only its pull-up's current.
Vpa   vddh pa 0
Vpb   vddh pb 0
Vgpa  gpa  0 pwl(0 {vddh}       {swap+gap} {vddh}       {swap+gap+edge} {vddh - vdd})
Vgna  gna  0 pwl(0 {vdd}        {swap}     {vdd}        {swap+edge}     0)
Vgpb  gpb  0 pwl(0 {vddh - vdd} {swap}     {vddh - vdd} {swap+edge}     {vddh})
Vgnb  gnb  0 pwl(0 0            {swap+gap} 0            {swap+gap+edge} {vdd})

XHA   gpa gna lo outa pa vdd 0 halfbridge_hv
XHB   gpb gnb lo outb pb vdd 0 halfbridge_hv
XLD   outa outb bvd lm=2.81m

.control
save vddh outu outd vup#branch vdn#branch outa outb vpa#branch
save @m.xhb.xmn.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xhb.xmn.msky130_fd_pr__nfet_g5v0d10v5[isub]
op
let r_up_ohm      = v(outu) / i(Vup)
let r_down_ohm    = v(outd) / (-i(Vdn))
let ratio_up_down = r_up_ohm / r_down_ohm
print r_up_ohm r_down_ohm ratio_up_down

* Step 0.1 ns through the edge, whose time constant is about 25 ns.
tran 0.1n 200n 0 0.1n
let iup   = i(Vpa)
let idown = @m.xhb.xmn.msky130_fd_pr__nfet_g5v0d10v5[id]
let isub  = @m.xhb.xmn.msky130_fd_pr__nfet_g5v0d10v5[isub]
let idrain = idown + isub
meas tran edge_up_a    max iup    from=20n to=200n
meas tran edge_down_a  max idown  from=20n to=200n
meas tran edge_sub_a   max isub   from=20n to=200n
meas tran edge_drain_a max idrain from=20n to=200n
meas tran t_cross when v(outa)=v(outb) cross=1
meas tran out_cross_v find v(outa) at=t_cross
let cm_cross_mv = 1e3 * (out_cross_v - v(vddh)[0] / 2)

* Each branch is eight 50 um segments in parallel. The pull-down ballast
* carries the NMOS's body current as well as its channel current.
let ballast_up_ma_per_um   = 1e3 * edge_up_a / 400
let ballast_down_ma_per_um = 1e3 * edge_drain_a / 400
print edge_up_a edge_down_a ballast_up_ma_per_um ballast_down_ma_per_um cm_cross_mv
.endc

.end
