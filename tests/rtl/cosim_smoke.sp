shadrv_ctrl inside ngspice through d_cosim, one 8-cycle burst at 300 kHz
* ============================================================================
* cosim_smoke.sp               control logic smoke run through d_cosim
* ============================================================================

.param period = 3.3333u
.param start  = 1u

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------

* Rising clock edges come at start + n*period. en rises in the low phase
* before edge 3 and falls in the low phase before edge 11, so it is high at
* 8 rising edges.
vclk   clk   0 pulse(0 1.8 {start} 10n 10n {period/2-10n} {period})
ven    en    0 pwl(0 0 {start+2.75*period} 0 {start+2.75*period+10n} 1.8
+                  {start+10.75*period} 1.8 {start+10.75*period+10n} 0)

* d_cosim passes only input changes, and an input never changed reads 0 in
* the logic. rst_n therefore rises and falls once so that the clear sees a
* falling edge, and pd, test and the sense bits stay at 0 V.
vrst   rst_n 0 pwl(0 0 100n 0 110n 1.8 200n 1.8 210n 0 400n 0 410n 1.8)
vpd    pd    0 0
vtest  test  0 0
vsensa sense_a 0 0
vsensb sense_b 0 0

* ----------------------------------------------------------------------------
* Logic
* ----------------------------------------------------------------------------

.model tologic adc_bridge(in_low=0.9 in_high=0.9)
.model toanalog dac_bridge(out_low=0 out_high=1.8)

* Icarus opens the path relative to the folder that ngspice runs in, so the
* deck is run from the project root. A missing file is only reported, and
* the run then goes on with dead outputs or hangs.
.model ctl d_cosim simulation="ivlng" sim_args=["build/rtl/shadrv_ctrl.vvp"]

ain  [clk en pd test rst_n sense_a sense_b]
+    [d_clk d_en d_pd d_test d_rst_n d_sense_a d_sense_b] tologic

* outputs in port order, vectors most significant bit first
actl [d_clk d_en d_pd d_test d_rst_n d_sense_a d_sense_b]
+    [d_req_a d_req_b d_enable_p d_enable_n d_brake d_bleed
+     d_sig9 d_sig8 d_sig7 d_sig6 d_sig5 d_sig4 d_sig3 d_sig2 d_sig1 d_sig0 d_done] ctl

aout [d_req_a d_req_b d_enable_p d_enable_n d_brake d_bleed]
+    [req_a req_b enable_p enable_n brake bleed] toanalog

rreqa  req_a    0 100k
rreqb  req_b    0 100k
renp   enable_p 0 100k
renn   enable_n 0 100k
rbrake brake    0 100k
rbleed bleed    0 100k

* ----------------------------------------------------------------------------
* Run and count
* ----------------------------------------------------------------------------

.control
save clk en req_a req_b enable_p brake bleed
tran 20n 55u

* gt, not >, because > redirects output in a control line
let high    = v(req_a) gt 0.9
let both    = high * (v(req_b) gt 0.9)
let points  = length(high)
let pulses  = 0
let overlap = 0
let i       = 1
while i < points
  let now    = high[i]
  let before = high[i - 1]
  if now gt before
    let pulses = pulses + 1
  end
  let now = both[i]
  if now gt 0
    let overlap = overlap + 1
  end
  let i = i + 1
end

print pulses
print overlap
.endc

.end
