* weldo stand-in for the tests of the status bench's measurement
* VOUT = 3 VREF - rout*(5 mA a load unit), near 0 V while SHORT is asserted; flags as the window block gives them

.subckt weldo VIN VSS VOUT VREF VDDD VWLO VWHI LOAD0 LOAD1 LOAD2 LOAD3 SHORT TEST_EN
+ WIN_LO_OK WIN_HI_OK ILIM_OK TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 EN
.param rout=0.5 iref=100n
.func high(x) {0.5*(1 + tanh((x)/0.01))}
.func on(node) {high(node - 0.5*V(VDDD))}
B1 INNER VSS V=(3*V(VREF) - rout*5m*(on(V(LOAD0)) + on(V(LOAD1)) + on(V(LOAD2)) + on(V(LOAD3))))*(1 - on(V(SHORT)))
R1 INNER VOUT 10m
B2 LO VSS V=V(VDDD)*on(V(TEST_EN))*high(V(VOUT) - V(VWLO))
B3 HI VSS V=V(VDDD)*on(V(TEST_EN))*high(V(VWHI) - V(VOUT))
B4 IL VSS V=V(VDDD)*on(V(TEST_EN))*on(V(SHORT))
R2 LO WIN_LO_OK 100
R3 HI WIN_HI_OK 100
R4 IL ILIM_OK 100
I1 VREF VSS {iref}
R5 VIN VSS 1meg
R6 LOAD0 VSS 1meg
R7 LOAD1 VSS 1meg
R8 LOAD2 VSS 1meg
R9 LOAD3 VSS 1meg
R10 SHORT VSS 1meg
R11 TEST_EN VSS 1meg
* TRIM pins held low, as the divider's pull-downs do
RTRIM0 TRIM0 VSS 1meg
RTRIM1 TRIM1 VSS 1meg
RTRIM2 TRIM2 VSS 1meg
RTRIM3 TRIM3 VSS 1meg
RTRIM4 TRIM4 VSS 1meg
REN EN VSS 1meg
.ends weldo
