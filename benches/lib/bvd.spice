* ============================================================================
* bvd.spice                    Butterworth-Van Dyke transducer model
* ============================================================================
* C0 1 nF, Cm 0.1 nF, Rm 2 kOhm; Lm 158 mH for 40 kHz or 2.81 mH for 300 kHz.

.subckt bvd p n lm=2.81m
C0 p  n  1n
Rm p  m1 2k
Lm m1 m2 {lm}
Cm m2 n  0.1n
.ends bvd
