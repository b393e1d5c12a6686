* ============================================================================
* shadrv_hv.spice              shadrv_hv analog top, legs on vddh
* ============================================================================

.subckt shadrv_hv req_a req_b enable_p enable_n brake bleed sense_a sense_b outp outn
+ vddh vdd vddl vss

* drawn core: non-overlap generator and phase shifters
Xcore req_a req_b phase_a phase_b vddl vdd vss core

* control shifters, every 5 V control low while vddl is absent
Xlsp enable_p en_p  en_p_b  vddl vdd vss lsctl
Xlsn enable_n en_n  en_n_b  vddl vdd vss lsctl
Xlsb brake    brk   brk_b   vddl vdd vss lsctl

* floating rail vfl = vddh - vdd, and its hold while vdd is absent or pd is asserted
Xhold en_n_b bleed holdp regen vfl vddh vdd vss hvhold
Xreg  vddh vfl vdd regen vss flreg

* leg A drives outp high in phase a, leg B drives outn high in phase b
Xpda phase_a phase_b en_p en_n brk holdp gpa gna vfl vddh vdd vss predriver_hv
Xpdb phase_b phase_a en_p en_n brk holdp gpb gnb vfl vddh vdd vss predriver_hv
Xhba gpa gna bleed outp vddh vdd vss halfbridge_hv
Xhbb gpb gnb bleed outn vddh vdd vss halfbridge_hv

* test-mode sense
Xsna outp sense_a vdd vddl vss sense_hv
Xsnb outn sense_b vdd vddl vss sense_hv

* wire-load estimates, as in shadrv
Cw_pha  phase_a vss 30f
Cw_phb  phase_b vss 30f
Cw_enp  en_p    vss 40f
Cw_enn  en_n    vss 40f
Cw_brk  brk     vss 40f
Cw_bld  bleed   vss 40f
Cw_gpa  gpa     vss 20f
Cw_gna  gna     vss 20f
Cw_gpb  gpb     vss 20f
Cw_gnb  gnb     vss 20f
Cw_outp outp    vss 150f
Cw_outn outn    vss 150f
.ends shadrv_hv
