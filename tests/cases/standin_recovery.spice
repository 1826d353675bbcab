* weldo stand-in for the tests of the recovery bench's measurements
* the output is charged at ilim up to 3 VREF, the short is 3 ohm, LOAD0 draws 5 mA, and VIN carries a sine of amplitude ripple on top
* the short switch's gate is the SHORT level through 100 kohm and 1 pF, a 220 ns edge from 10 to 90 %

.subckt weldo VIN VSS VOUT VREF VDDD VWLO VWHI LOAD0 LOAD1 LOAD2 LOAD3 SHORT TEST_EN
+ WIN_LO_OK WIN_HI_OK ILIM_OK TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 EN
.param ilim=40m ripple=2m iref=100n
XCORE VIN VSS VOUT VREF VDDD SHORT LOAD0 core ilim={ilim} ripple={ripple} iref={iref}
R1 VWLO VSS 1meg
R2 VWHI VSS 1meg
R3 LOAD1 VSS 1meg
R4 LOAD2 VSS 1meg
R5 LOAD3 VSS 1meg
R6 TEST_EN VSS 1meg
R7 WIN_LO_OK VSS 1meg
R8 WIN_HI_OK VSS 1meg
R9 ILIM_OK VSS 1meg
* TRIM pins held low, as the divider's pull-downs do
RTRIM0 TRIM0 VSS 1meg
RTRIM1 TRIM1 VSS 1meg
RTRIM2 TRIM2 VSS 1meg
RTRIM3 TRIM3 VSS 1meg
RTRIM4 TRIM4 VSS 1meg
REN EN VSS 1meg
.ends weldo

.subckt core VIN VSS VOUT VREF VDDD SHORT LOAD0 ilim=40m ripple=2m iref=100n
B1 VIN VOUT I=ilim*tanh(10*(3*V(VREF) - V(VOUT))/ilim)
* on-chip capacitance, which keeps the 10 S source stable against the ESL of COUT
C1 VOUT VSS 10n
B2 VIN VSS I=ilim + ripple*sin(6.283185307e6*time)
R1 VIN ISENSE 1k
R2 ISENSE VSS 1meg
XLOAD SHORT GATE VSS load
B3 VOUT VSS I=V(VOUT)*(V(GATE)/V(VDDD))/3 + V(VOUT)*(V(LOAD0) > 0.5*V(VDDD) ? 1 : 0)/240
I1 VREF VSS {iref}
.ends core

.subckt load SHORT GATE VSS
R1 SHORT GSH 100k
C1 GSH VSS 1p
E1 GATE VSS GSH VSS 1
.ends load
