* weldo_ret_bias

.subckt weldo_ret_bias VIN VSS VREF IB_EA IB_UP IB_DN IB_UB IB_START

* beta multiplier, 8:1 in weak inversion, 42 nA a branch at tt
* long devices, since neither mirror is cascoded and VIN spans 3.0 to 3.6 V
XMPA NB PG VIN VIN sg13_hv_pmos w=2u l=8u ng=1
XMNA NB NB VSS VSS sg13_hv_nmos w=2u l=8u ng=1
XMPB PG PG VIN VIN sg13_hv_pmos w=2u l=8u ng=1
XMNB PG NB RS VSS sg13_hv_nmos w=16u l=8u ng=8
* 1.4 Mohm of rhigh sets nUT ln 8 over R
XRB RS VSS VSS rhigh w=0.5u l=515u b=0

* start-up, no current once the core runs
* ST rests low, so MST feeds NB until the copy of the core current lifts ST to VIN
XMST NB ST VIN VIN sg13_hv_pmos w=0.5u l=2u ng=1
XMSC ST PG VIN VIN sg13_hv_pmos w=2u l=8u ng=1
XCST ST VSS cap_cmim w=6u l=6u

* output sinks and source
XMO1 IB_EA NB VSS VSS sg13_hv_nmos w=2u l=8u ng=1
XMO2 IB_UP NB VSS VSS sg13_hv_nmos w=2u l=8u ng=1
XMO3 IB_START NB VSS VSS sg13_hv_nmos w=1u l=8u ng=1
XMO4 IB_DN PG VIN VIN sg13_hv_pmos w=2u l=8u ng=1
XMO6 IB_UB PG VIN VIN sg13_hv_pmos w=2u l=8u ng=1

* VREF pull-down, 1/5 of a branch, so an open VREF falls and VRET with it
XMO5 VREF NB VSS VSS sg13_hv_nmos w=0.4u l=8u ng=1

.ends weldo_ret_bias
