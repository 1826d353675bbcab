* weldo stand-in for the tests of the load edge bench's measurements
* VOUT = 3 VREF + offset - drift*time behind rout, and FAST follows kfast times VOUT's drop below 3 VREF through 100 ns
* FAST also carries early volts over the first 0.5 us, as a settling start might

.subckt weldo VIN VSS VOUT VREF VDDD VWLO VWHI LOAD0 LOAD1 LOAD2 LOAD3 SHORT TEST_EN
+ WIN_LO_OK WIN_HI_OK ILIM_OK TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 EN
.param rout=0.25 kfast=20 early=0 offset=0 drift=0 iref=100n
XCORE VIN VSS VOUT VREF core rout={rout} kfast={kfast} early={early} offset={offset} drift={drift} iref={iref}
R1 VDDD VSS 1meg
R2 VWLO VSS 1meg
R3 VWHI VSS 1meg
R4 LOAD0 VSS 1meg
R5 LOAD1 VSS 1meg
R6 LOAD2 VSS 1meg
R7 LOAD3 VSS 1meg
R8 SHORT VSS 1meg
R9 TEST_EN VSS 1meg
R10 WIN_LO_OK VSS 1meg
R11 WIN_HI_OK VSS 1meg
R12 ILIM_OK VSS 1meg
RTRIM0 TRIM0 VSS 1meg
RTRIM1 TRIM1 VSS 1meg
RTRIM2 TRIM2 VSS 1meg
RTRIM3 TRIM3 VSS 1meg
RTRIM4 TRIM4 VSS 1meg
REN EN VSS 1meg
.ends weldo

.subckt core VIN VSS VOUT VREF rout=0.25 kfast=20 early=0 offset=0 drift=0 iref=100n
B1 INNER VSS V=3*V(VREF) + offset - drift*time
R1 INNER VOUT {rout}
I1 VREF VSS {iref}
XILIM VOUT VREF VSS limit kfast={kfast} early={early}
.ends core

.subckt limit VOUT VREF VSS kfast=20 early=0
B1 DROP VSS V=kfast*(3*V(VREF) - V(VOUT)) + early*(time < 0.5u ? 1 : 0)
R1 DROP FAST 100k
C1 FAST VSS 1p
.ends limit
