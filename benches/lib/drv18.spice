* ============================================================================
* drv18.spice                  1.8 V bench drivers, two kit inverters
* ============================================================================
* drv18 stands for the standard-cell buffer that drives each 1.8 V input pin,
* so a bench never feeds the IP from an ideal source. drv18_hvt stands for the
* logic's own output cells, whose PMOS are high-threshold as in the kit's
* standard cells, so that their leakage at 125 C is the cells'.
*
* The pin drivers keep standard-threshold PMOS. With high-threshold ones the
* clock's edge at the logic's input grew so slow at low vddl in the supply-ramp
* bench that ngspice stepped back past a co-simulation event, which the Icarus
* shim reports as a time reversal and which voids the run.

.subckt drv18 in out vddl vss
* first inverter
XMN1 mid in  vss  vss  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.17 as=0.17 pd=1.82 ps=1.82
XMP1 mid in  vddl vddl sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.26 as=0.26 pd=2.52 ps=2.52
* output inverter, about a buf_4
XMN2 out mid vss  vss  sky130_fd_pr__nfet_01v8 w=2.6  l=0.15 ad=0.68 as=0.68 pd=5.72 ps=5.72
XMP2 out mid vddl vddl sky130_fd_pr__pfet_01v8 w=4.0  l=0.15 ad=1.04 as=1.04 pd=8.52 ps=8.52
.ends drv18

.subckt drv18_hvt in out vddl vss
* first inverter
XMN1 mid in  vss  vss  sky130_fd_pr__nfet_01v8     w=0.65 l=0.15 ad=0.17 as=0.17 pd=1.82 ps=1.82
XMP1 mid in  vddl vddl sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15 ad=0.26 as=0.26 pd=2.52 ps=2.52
* output inverter, about a buf_4
XMN2 out mid vss  vss  sky130_fd_pr__nfet_01v8     w=2.6  l=0.15 ad=0.68 as=0.68 pd=5.72 ps=5.72
XMP2 out mid vddl vddl sky130_fd_pr__pfet_01v8_hvt w=4.0  l=0.15 ad=1.04 as=1.04 pd=8.52 ps=8.52
.ends drv18_hvt
