* weldo_pass stand-in for the tests of the pass ratio bench's measurement
* the pass device carries k*(VG - 0.5)^2 above 0.5 V and the sense device (1 + error)/150 of it

.subckt weldo_pass VIN VG VOUT VSS ISENSE k=0.1 error=0
B1 VIN VOUT I=k*pow(max(V(VG) - 0.5, 0), 2)
B2 ISENSE VOUT I=(1 + error)*k*pow(max(V(VG) - 0.5, 0), 2)/150
.ends weldo_pass
