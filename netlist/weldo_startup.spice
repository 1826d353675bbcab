* weldo_startup

.subckt weldo_startup VIN VOUT VSS IB_START HOLD

* 2:1 copy of IB_START
XMPD IB_START IB_START VIN VIN sg13_hv_pmos w=2u l=2u ng=1
XMPS GS IB_START VIN VIN sg13_hv_pmos w=1u l=2u ng=1

* VOUT detector, takes the 1 uA from GS once VOUT passes about 0.8 V
XMDET GS VOUT VSS VSS sg13_hv_nmos w=4u l=1u ng=1

* holds stage 2's input low, small drain keeps the n1 pole clear
XMHOLD HOLD GS VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1

XCW1 GS VSS cparasitic c=3f

.ends weldo_startup
