lsflip: phase and control level shifters flip both ways
* ============================================================================
* lsflip.sp                    level shifter flip delays
* ============================================================================

.include $ROOT/benches/lib/drv18.spice

* ----------------------------------------------------------------------------
* Supplies and stimulus
* ----------------------------------------------------------------------------
Vdd   vdd  0 {vdd}
Vddl  vddl 0 {vddl}
Vstim stim 0 pulse(0 {vddl} 50n 1n 1n 400n 900n)

* ----------------------------------------------------------------------------
* Phase shifter with two predriver inputs
* ----------------------------------------------------------------------------
Xdrvp stim inp vddl 0 drv18
Xls   inp  outp outbp vddl vdd 0 ls
XLN1  loadp1 outp 0   0   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLP1  loadp1 outp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLN2  loadp2 outp 0   0   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLP2  loadp2 outp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ----------------------------------------------------------------------------
* Control shifter with four predriver inputs
* ----------------------------------------------------------------------------
Xdrvc stim inc vddl 0 drv18
Xlsctl inc outc outbc vddl vdd 0 lsctl
XCN1  loadc1 outc 0   0   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCP1  loadc1 outc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCN2  loadc2 outc 0   0   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCP2  loadc2 outc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCN3  loadc3 outc 0   0   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCP3  loadc3 outc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCN4  loadc4 outc 0   0   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCP4  loadc4 outc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ----------------------------------------------------------------------------
* Delays
* ----------------------------------------------------------------------------
* Each delay is the time the output spends on the wrong side of vdd/2 within
* 100 ns of the input edge, so a missing crossing reads as the full window and
* no measure can fail. A full window is reported as 1000 ns.
.control
save v(vdd) v(vddl) v(inp) v(outp) v(inc) v(outc)
tran 0.1n 900n
let half  = mean(v(vdd)) / 2
let halfl = mean(v(vddl)) / 2
let window = 100n

meas tran in_rise when v(inp)=$&halfl rise=1
meas tran in_fall when v(inp)=$&halfl fall=1
let rise_end = in_rise + window
let fall_end = in_fall + window

let low_p  = v(outp) lt half
let high_p = v(outp) gt half
let low_c  = v(outc) lt half
let high_c = v(outc) gt half
meas tran ls_up      integ low_p  from=$&in_rise to=$&rise_end
meas tran ls_down    integ high_p from=$&in_fall to=$&fall_end
meas tran lsctl_up   integ low_c  from=$&in_rise to=$&rise_end
meas tran lsctl_down integ high_c from=$&in_fall to=$&fall_end

let ls_worst    = max(ls_up, ls_down)
let lsctl_worst = max(lsctl_up, lsctl_down)
let ls_flip_ok  = (ls_worst lt 0.999 * window) and (lsctl_worst lt 0.999 * window)
let ls_flip_ns    = ls_worst * 1e9
let lsctl_flip_ns = lsctl_worst * 1e9
if ls_worst ge 0.999 * window
  let ls_flip_ns = 1000
end
if lsctl_worst ge 0.999 * window
  let lsctl_flip_ns = 1000
end
print ls_flip_ns lsctl_flip_ns ls_flip_ok
.endc

.end
