* weldo stand-in for the tests of the short-circuit and hard-short benches' measurements
* the output is a source of 10 S towards 3 VREF, limited at ilim; VG rests at 1 V, and held from outside
* it adds gforce*(V(VG) - 1) to the output current, and the fast path's FAST rises through 0.6 V where that current passes ifast
* after tclose, VIN also carries a pulse of surge for width on top of the output current

.subckt weldo VIN VSS VOUT VREF VDDD VWLO VWHI LOAD0 LOAD1 LOAD2 LOAD3 SHORT TEST_EN
+ WIN_LO_OK WIN_HI_OK ILIM_OK TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 EN
.param ilim=40m ifast=44m gforce=0.1 surge=0 tclose=3u width=0 iref=100n
XCORE VIN VSS VOUT VREF core ilim={ilim} ifast={ifast} gforce={gforce} surge={surge} tclose={tclose}
+ width={width} iref={iref}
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
* TRIM pins held low, as the divider's pull-downs do
RTRIM0 TRIM0 VSS 1meg
RTRIM1 TRIM1 VSS 1meg
RTRIM2 TRIM2 VSS 1meg
RTRIM3 TRIM3 VSS 1meg
RTRIM4 TRIM4 VSS 1meg
REN EN VSS 1meg
.ends weldo

.subckt core VIN VSS VOUT VREF ilim=40m ifast=44m gforce=0.1 surge=0 tclose=3u width=0 iref=100n
B1 VIN VOUT I=ilim*tanh(10*(3*V(VREF) - V(VOUT))/ilim) + gforce*(V(VG) - 1)
C1 VOUT VSS 10n
RG VG REST 1meg
VG REST VSS 1
B2 VIN VSS I=surge*(time > tclose ? 1 : 0)*(time < tclose + width ? 1 : 0)
I1 VREF VSS {iref}
XILIM VIN VSS VOUT VG VREF limit ilim={ilim} ifast={ifast} gforce={gforce}
.ends core

.subckt limit VIN VSS VOUT VG VREF ilim=40m ifast=44m gforce=0.1
B1 FAST VSS V=0.6 + 0.6*tanh((ilim*tanh(10*(3*V(VREF) - V(VOUT))/ilim) + gforce*(V(VG) - 1) - ifast)/1u)
.ends limit
