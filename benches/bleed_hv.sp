bleed_hv: bleed sink current and burst-end drain of the vddh leg
* ============================================================================
* bleed_hv.sp                  vddh leg bleed current and drained charge
* ============================================================================

.param start=10n

* ----------------------------------------------------------------------------
* Supplies, output devices off
* ----------------------------------------------------------------------------
Vddh  vddh 0 {vddh}
Vdd   vdd  0 {vdd}
Vdl   vddl 0 {vddl}
Vlo   lo   0 0
Vhold outh 0 {vddh}
Vmid  outm 0 {vddh / 2}

* ----------------------------------------------------------------------------
* Sink current with the leg held high and at mid-swing
* ----------------------------------------------------------------------------
XHI   vddh lo vddl outh vddh vdd 0 halfbridge_hv
XMID  vddh lo vddl outm vddh vdd 0 halfbridge_hv

* ----------------------------------------------------------------------------
* Held leg carrying the other leg's bleed current in reverse
* ----------------------------------------------------------------------------
XREV  vddh lo vddl outr vddh vdd 0 halfbridge_hv
Irev  outr 0 10m

* ----------------------------------------------------------------------------
* Drain of a charged load in half a 300 kHz clock
* ----------------------------------------------------------------------------
* The load stands for C0 and the far leg's hold, charged to vddh, with the
* bleed line stepped on from the low level.
Vbl   bl   0 pwl(0 0 {start} 0 {start+1n} {vddl})
XDR   vddh lo bl outl vddh vdd 0 halfbridge_hv
Vload outl load 0
Cload load 0 1.05n
.ic v(outl)={vddh} v(load)={vddh}

* twice the load, which the bleed cannot empty in half a clock
XBIG  vddh lo bl outb vddh vdd 0 halfbridge_hv
Vbig  outb big 0
Cbig  big 0 2.1n
.ic v(outb)={vddh} v(big)={vddh}

.control
save vddh outh outm outl outr outb vhold#branch vmid#branch vload#branch vbig#branch
op
let sink_high_ma = -1e3 * i(Vhold)
let sink_mid_ma  = -1e3 * i(Vmid)
print sink_high_ma sink_mid_ma

* reverse drop at the largest sink current
let irev = sink_high_ma / 1e3
alter Irev dc = $&irev
op
let reverse_v = v(outr)
print reverse_v

* The drain takes about 1 us, so a 2 ns step is ample.
tran 1n 1.8u 0 2n

* half a 300 kHz clock from the bleed step
let tend = 10n + 1.667u
let iload = -i(Vload)
let ibig  = -i(Vbig)
meas tran load_nc integ iload from=10n to=$&tend
meas tran big_nc integ ibig from=10n to=$&tend
meas tran out_end_v find v(outl) at=$&tend
let vhalf = v(vddh)[0] / 2
meas tran t_half when v(outl)=$&vhalf fall=1
let drained_nc   = 1e9 * load_nc
let capacity_nc  = 1e9 * big_nc
let half_ns      = 1e9 * (t_half - 10n)
print drained_nc out_end_v capacity_nc half_ns
.endc

.end
