* weldo_bias

.subckt weldo_bias VIN VSS VREF IB_EA IB_DRV IB_ILIM IB_WIN IB_START

* beta multiplier, 8:1 in weak inversion, 2 uA a branch
XMN1 NB NB VSS VSS sg13_hv_nmos w=4u l=2u ng=1
XMN2 PD NB RS VSS sg13_hv_nmos w=32u l=2u ng=8
XRB RS VSS VSS rppd w=1u l=200u b=0
XMP1 PD PD VIN VIN sg13_hv_pmos w=4u l=4u ng=1
XMP2 NB PD VIN VIN sg13_hv_pmos w=4u l=4u ng=1

* start-up, a weak pull-up kicks NB until the core runs
XMS1 ST1 VSS VIN VIN sg13_hv_pmos w=0.5u l=40u ng=1
XMS2 ST VSS ST1 VIN sg13_hv_pmos w=0.5u l=40u ng=1
XMS3 ST NB VSS VSS sg13_hv_nmos w=4u l=1u ng=1
XMS4 PD ST NB VSS sg13_hv_nmos w=1u l=1u ng=1

* output sinks, 2 uA each
XMO1 IB_EA NB VSS VSS sg13_hv_nmos w=4u l=2u ng=1
XMO2 IB_DRV NB VSS VSS sg13_hv_nmos w=4u l=2u ng=1
XMO3 IB_ILIM NB VSS VSS sg13_hv_nmos w=4u l=2u ng=1
XMO4 IB_WIN NB VSS VSS sg13_hv_nmos w=4u l=2u ng=1
XMO5 IB_START NB VSS VSS sg13_hv_nmos w=4u l=2u ng=1

* VREF pull-down, 1/20 of a branch, so an open VREF falls instead of rising with the pair's leakage
XMO6 VREF NB VSS VSS sg13_hv_nmos w=0.5u l=5u ng=1

* wire loads
XCW1 NB VSS cparasitic c=10f
XCW2 PD VSS cparasitic c=5f
XCW3 RS VSS cparasitic c=3f
XCW4 ST VSS cparasitic c=2f
XCW5 ST1 VSS cparasitic c=2f

.ends weldo_bias
