* weldo stand-in for the tests of the supply rejection sweep
* VOUT = 3 VREF + line*V(RING) behind rout, where RING follows VIN through a resonance of f0 and q
* VG follows alpha*VIN through a pole at 2 MHz

.subckt weldo VIN VSS VOUT VREF VDDD VWLO VWHI LOAD0 LOAD1 LOAD2 LOAD3 SHORT TEST_EN
+ WIN_LO_OK WIN_HI_OK ILIM_OK TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 EN
.param line=0.01 rout=1e-6 f0=1e12 q=1 alpha=1 iref=100n
XCORE VIN VSS VOUT VREF core line={line} rout={rout} f0={f0} q={q} alpha={alpha} iref={iref}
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

.subckt core VIN VSS VOUT VREF line=0.01 rout=1e-6 f0=1e12 q=1 alpha=1 iref=100n
* series resonance of 1 uH, read across its capacitor, buffered from VIN
E1 DRIVE VSS VIN VSS 1
L1 DRIVE MID 1u
R1 MID RING {6.283185307*f0*1u/q}
C1 RING VSS {1/(39.4784176*f0*f0*1u)}
B1 INNER VSS V=3*V(VREF) + line*(V(RING) - 3.3)
R2 INNER VOUT {rout}
E2 GATE VSS VIN VSS {alpha}
R3 GATE VG 1k
C2 VG VSS {1/(6.283185307*2meg*1k)}
I1 VREF VSS {iref}
.ends core
