* weldo stand-in for the tests of the bench measurements
* VOUT = 3 VREF + line*(VIN - 3.3) - rout*ILOAD, VIN loaded by iq
* VREF sunk by iref in proportion to VIN up to 2.8 V, plus iref*bias_line*(VIN - 3.3)

.subckt weldo VIN VSS VOUT VREF VDDD VWLO VWHI LOAD0 LOAD1 LOAD2 LOAD3 SHORT TEST_EN
+ WIN_LO_OK WIN_HI_OK ILIM_OK TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 EN
.param line=0 rout=0.5 iq=95u iref=100n bias_line=0
B1 INNER VSS V=3*V(VREF) + line*(V(VIN) - 3.3)
R1 INNER VOUT {rout}
* the feedback node the benches guard on, a third of VOUT
B3 VFB VSS V=V(VOUT)/3
I1 VIN VSS {iq}
* the ramp ends below 3.0 V, the lowest supply of the line sweep, so only the bias term moves there
B2 VREF VSS I=iref*min(V(VIN)/2.8, 1) + iref*bias_line*(V(VIN) - 3.3)
R2 VDDD VSS 1meg
R3 VWLO VSS 1meg
R4 VWHI VSS 1meg
R5 LOAD0 VSS 1meg
R6 LOAD1 VSS 1meg
R7 LOAD2 VSS 1meg
R8 LOAD3 VSS 1meg
R9 SHORT VSS 1meg
R10 TEST_EN VSS 1meg
R11 WIN_LO_OK VSS 1meg
R12 WIN_HI_OK VSS 1meg
R13 ILIM_OK VSS 1meg
* TRIM pins held low, as the divider's pull-downs do
RTRIM0 TRIM0 VSS 1meg
RTRIM1 TRIM1 VSS 1meg
RTRIM2 TRIM2 VSS 1meg
RTRIM3 TRIM3 VSS 1meg
RTRIM4 TRIM4 VSS 1meg
REN EN VSS 1meg
.ends weldo
