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
