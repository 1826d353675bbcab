* weldo bench fixture

* output capacitor part, 10 mohm ESR and 0.5 nH ESL
.subckt cpart P N c=1u
C1 P A {c}
R1 A B 10m
L1 B N 0.5n
.ends cpart

* window references through 1 kohm and the VDDD supply
.subckt refs VWLO VWHI VDDD vddd=1.2
V1 WL 0 1.17
R1 WL VWLO 1k
V2 WH 0 1.23
R2 WH VWHI 1k
V3 DS 0 {vddd}
R3 DS VDDD 1
.ends refs

* test inputs held low by the tester through 100 ohm
.subckt idle LOAD0 LOAD1 LOAD2 LOAD3 SHORT TEST_EN
R0 LOAD0 0 100
R1 LOAD1 0 100
R2 LOAD2 0 100
R3 LOAD3 0 100
R4 SHORT 0 100
R5 TEST_EN 0 100
.ends idle

* trim code at VDDD levels, bit n of the two's-complement code on Tn
.subckt trims T0 T1 T2 T3 T4 VDDD code=0
.param unsigned={code + 32*(code < 0)}
E0 T0 0 VDDD 0 {floor(unsigned/1) - 2*floor(unsigned/2)}
E1 T1 0 VDDD 0 {floor(unsigned/2) - 2*floor(unsigned/4)}
E2 T2 0 VDDD 0 {floor(unsigned/4) - 2*floor(unsigned/8)}
E3 T3 0 VDDD 0 {floor(unsigned/8) - 2*floor(unsigned/16)}
E4 T4 0 VDDD 0 {floor(unsigned/16) - 2*floor(unsigned/32)}
.ends trims

* trim code from the voltage on CODE (-16 to 15 V), so that a DC sweep steps the code
* between whole codes the bits move linearly, which lets the sweep follow the decoder across
.subckt trim_sweep T0 T1 T2 T3 T4 VDDD CODE
.func whole(k, weight) {floor((k + 32*u(-k - 0.5) + 0.25)/weight) - 2*floor((k + 32*u(-k - 0.5) + 0.25)/(2*weight))}
.func bit(c, weight) {(1 - c + floor(c))*whole(floor(c), weight) + (c - floor(c))*whole(floor(c) + 1, weight)}
B0 T0 0 V = V(VDDD)*bit(V(CODE), 1)
B1 T1 0 V = V(VDDD)*bit(V(CODE), 2)
B2 T2 0 V = V(VDDD)*bit(V(CODE), 4)
B3 T3 0 V = V(VDDD)*bit(V(CODE), 8)
B4 T4 0 V = V(VDDD)*bit(V(CODE), 16)
.ends trim_sweep

* EN held high by the always-on domain at 1.2 V through 100 ohm
.subckt enable EN
V1 ES 0 1.2
R1 ES EN 100
.ends enable
