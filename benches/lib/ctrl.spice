* ============================================================================
* ctrl.spice                   control logic in ngspice through d_cosim
* ============================================================================
* Runs rtl/shadrv_ctrl.sv, compiled by make rtl, in Icarus. Every output
* leaves through a 1.8 V standard-cell driver, so the analog top never sees an
* ideal edge. The outputs follow vddl, as the logic's own would.

.subckt ctrl clk en pd test rst_n sense_a sense_b req_a req_b enable_p enable_n brake bleed
+ vddl vss

.model ctrl_in  adc_bridge(in_low=0.9 in_high=0.9)
.model ctrl_out dac_bridge(out_low=0 out_high=1.8 t_rise=0.2n t_fall=0.2n)
.model ctrl_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/shadrv_ctrl.vvp"]

Ain  [clk en pd test rst_n sense_a sense_b]
+    [d_clk d_en d_pd d_test d_rst_n d_sense_a d_sense_b] ctrl_in

* outputs in port order, buses most significant bit first
Artl [d_clk d_en d_pd d_test d_rst_n d_sense_a d_sense_b]
+    [d_req_a d_req_b d_enable_p d_enable_n d_brake d_bleed
+     d_sig9 d_sig8 d_sig7 d_sig6 d_sig5 d_sig4 d_sig3 d_sig2 d_sig1 d_sig0 d_done] ctrl_rtl

Aout [d_req_a d_req_b d_enable_p d_enable_n d_brake d_bleed]
+    [a_req_a a_req_b a_enable_p a_enable_n a_brake a_bleed] ctrl_out

Xdra a_req_a    req_a    vddl vss drv18
Xdrb a_req_b    req_b    vddl vss drv18
Xdep a_enable_p enable_p vddl vss drv18
Xden a_enable_n enable_n vddl vss drv18
Xdbk a_brake    brake    vddl vss drv18
Xdbl a_bleed    bleed    vddl vss drv18
.ends ctrl
