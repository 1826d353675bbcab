* weldo_core stand-in for the loop-gain bench's measurements
* two poles, HOLD = a1*(VFB - VREF) at p1 and N2 = a2*HOLD at p2, VOUT = 3*VREF - N2, so T = a1*a2/3 at DC

.subckt weldo_core VIN VSS VOUT VREF VDDD VWLO VWHI LOAD0 LOAD1 LOAD2 LOAD3 SHORT TEST_EN
+ WIN_LO_OK WIN_HI_OK ILIM_OK VFB EN
.param a1=30 a2=10 p1=10k p2=1meg iref=100n
G1 VSS HOLD VFB VREF {a1/1000}
R1 HOLD VSS 1k
C1 HOLD VSS {1/(6.283185307*1000*p1)}
G2 VSS N2 HOLD VSS {a2/1000}
R2 N2 VSS 1k
C2 N2 VSS {1/(6.283185307*1000*p2)}
E1 VG VSS N2 VSS 1
B1 VOUT VSS V=3*V(VREF) - V(N2)
I1 VREF VSS {iref}
R3 VIN VSS 1meg
.ends weldo_core

.subckt weldo_divider VOUT VFB VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
R1 VOUT VFB 80k
R2 VFB VSS 40k
* TRIM pins held low, as the divider's pull-downs do
RTRIM0 TRIM0 VSS 1meg
RTRIM1 TRIM1 VSS 1meg
RTRIM2 TRIM2 VSS 1meg
RTRIM3 TRIM3 VSS 1meg
RTRIM4 TRIM4 VSS 1meg
.ends weldo_divider
