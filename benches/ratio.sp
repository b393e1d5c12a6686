ratio: output device currents at mid-swing
* ============================================================================
* ratio.sp                     output PMOS/NMOS current ratio
* ============================================================================

.param wn=650 wp=1800

* ----------------------------------------------------------------------------
* Devices at the halfbridge sizes
* ----------------------------------------------------------------------------
Vdd   vdd   0 {vdd}
Vdn   dn    0 {vdd/2}
Vdp   dp    0 {vdd/2}
Vlin  dnl   0 0.1
Vlip  dpl   0 {vdd-0.1}

XMN   dn  vdd 0   0   sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 nf=65
+ ad={0.3*wn} as={0.3*wn} pd={wn} ps={wn}
XMP   dp  0   vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 nf=180
+ ad={0.3*wp} as={0.3*wp} pd={wp} ps={wp}

* switch resistance at 0.1 V
XMNL  dnl vdd 0   0   sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 nf=65
+ ad={0.3*wn} as={0.3*wn} pd={wn} ps={wn}
XMPL  dpl 0   vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 nf=180
+ ad={0.3*wp} as={0.3*wp} pd={wp} ps={wp}

.op

.control
run
let in_ma  = -i(Vdn)*1e3
let ip_ma  = i(Vdp)*1e3
let ratio_pn = ip_ma/in_ma
let ron_n_ohm = 0.1/(-i(Vlin))
let ron_p_ohm = 0.1/i(Vlip)
print in_ma ip_ma ratio_pn ron_n_ohm ron_p_ohm
.endc

.end
