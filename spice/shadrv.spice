* ============================================================================
* shadrv.spice                 shadrv analog top, both legs
* ============================================================================

.subckt shadrv req_a req_b enable_p enable_n brake bleed sense_a sense_b outp outn
+ vdd vddl vss

* drawn core: non-overlap generator and phase shifters
Xcore req_a req_b phase_a phase_b vddl vdd vss core

* control shifters, every 5 V control low while vddl is absent; the bleed
* gates take vddl itself
Xlsp enable_p en_p  en_p_b  vddl vdd vss lsctl
Xlsn enable_n en_n  en_n_b  vddl vdd vss lsctl
Xlsb brake    brk   brk_b   vddl vdd vss lsctl

* leg A drives outp high in phase a, leg B drives outn high in phase b
Xpda phase_a phase_b en_p en_n brk gpa gna vdd vss predriver
Xpdb phase_b phase_a en_p en_n brk gpb gnb vdd vss predriver
Xhba gpa gna bleed outp vdd vss halfbridge
Xhbb gpb gnb bleed outn vdd vss halfbridge

* test-mode sense
Xsna outp sense_a vdd vddl vss sense
Xsnb outn sense_b vdd vddl vss sense

* wire-load estimates
* phase nets run from the core to both predrivers, about 150 um each
Cw_pha phase_a vss 30f
Cw_phb phase_b vss 30f
* control nets fan out to both legs, about 200 um each
Cw_enp en_p vss 40f
Cw_enn en_n vss 40f
Cw_brk brk  vss 40f
Cw_bld bleed vss 40f
* gate nets are short and wide, about 50 um of 5 um metal
Cw_gpa gpa vss 20f
Cw_gna gna vss 20f
Cw_gpb gpb vss 20f
Cw_gnb gnb vss 20f
* output nets to the pads, about 300 um of wide metal
Cw_outp outp vss 150f
Cw_outn outn vss 150f
.ends shadrv
