* ============================================================================
* ctrl.spice                   control logic in ngspice through d_cosim
* ============================================================================
* Runs rtl/shadrv_ctrl.sv, compiled by make rtl, in Icarus. Every output
* leaves through a 1.8 V standard-cell driver, so the analog top and the
* tester never see an ideal edge. The outputs follow vddl, as the logic's own
* would.

.subckt ctrl clk en pd test rst_n listen damped sense_a sense_b req_a req_b enable_p enable_n brake bleed
+ sig9 sig8 sig7 sig6 sig5 sig4 sig3 sig2 sig1 sig0 done vddl vss

.model ctrl_in  adc_bridge(in_low=0.9 in_high=0.9)
.model ctrl_out dac_bridge(out_low=0 out_high=1.8 t_rise=0.2n t_fall=0.2n)
.model ctrl_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/shadrv_ctrl.vvp"]

Ain  [clk en pd test rst_n listen damped sense_a sense_b]
+    [d_clk d_en d_pd d_test d_rst_n d_listen d_damped d_sense_a d_sense_b] ctrl_in

* outputs in port order, buses most significant bit first
Artl [d_clk d_en d_pd d_test d_rst_n d_listen d_damped d_sense_a d_sense_b]
+    [d_req_a d_req_b d_enable_p d_enable_n d_brake d_bleed
+     d_sig9 d_sig8 d_sig7 d_sig6 d_sig5 d_sig4 d_sig3 d_sig2 d_sig1 d_sig0 d_done] ctrl_rtl

Aout [d_req_a d_req_b d_enable_p d_enable_n d_brake d_bleed
+     d_sig9 d_sig8 d_sig7 d_sig6 d_sig5 d_sig4 d_sig3 d_sig2 d_sig1 d_sig0 d_done]
+    [a_req_a a_req_b a_enable_p a_enable_n a_brake a_bleed
+     a_sig9 a_sig8 a_sig7 a_sig6 a_sig5 a_sig4 a_sig3 a_sig2 a_sig1 a_sig0 a_done] ctrl_out

Xdra a_req_a    req_a    vddl vss drv18_hvt
Xdrb a_req_b    req_b    vddl vss drv18_hvt
Xdep a_enable_p enable_p vddl vss drv18_hvt
Xden a_enable_n enable_n vddl vss drv18_hvt
Xdbk a_brake    brake    vddl vss drv18_hvt
Xdbl a_bleed    bleed    vddl vss drv18_hvt
Xds9 a_sig9     sig9     vddl vss drv18_hvt
Xds8 a_sig8     sig8     vddl vss drv18_hvt
Xds7 a_sig7     sig7     vddl vss drv18_hvt
Xds6 a_sig6     sig6     vddl vss drv18_hvt
Xds5 a_sig5     sig5     vddl vss drv18_hvt
Xds4 a_sig4     sig4     vddl vss drv18_hvt
Xds3 a_sig3     sig3     vddl vss drv18_hvt
Xds2 a_sig2     sig2     vddl vss drv18_hvt
Xds1 a_sig1     sig1     vddl vss drv18_hvt
Xds0 a_sig0     sig0     vddl vss drv18_hvt
Xddn a_done     done     vddl vss drv18_hvt
.ends ctrl
