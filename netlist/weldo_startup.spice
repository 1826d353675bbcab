* weldo_startup

.subckt weldo_startup VIN VOUT VSS IB_START HOLD EN VIN_BIAS VG RUN

* 2:1 copy of IB_START
XMPD IB_START IB_START VIN VIN sg13_hv_pmos w=2u l=2u ng=1
XMPS GS IB_START VIN VIN sg13_hv_pmos w=1u l=2u ng=1

* VOUT detector, takes the 1 uA from GS once VOUT passes about 0.8 V
XMDET GS VOUT VSS VSS sg13_hv_nmos w=4u l=1u ng=1

* holds stage 2's input low, small drain keeps the n1 pole clear
XMHOLD HOLD GS VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1

* EN at VRET levels, OFF at VIN levels and high while EN is low
* two 40 um pull-ups, about 0.55 uA while EN is high and nothing while it is low
XMOFFU1 OFFU VSS VIN VIN sg13_hv_pmos w=0.5u l=40u ng=1
XMOFFU2 OFF VSS OFFU VIN sg13_hv_pmos w=0.5u l=40u ng=1
XMOFFD OFF EN VSS VSS sg13_hv_nmos w=1u l=1u ng=1

* EN pull-down, on while EN reads low, so the always-on domain drives no standing current
* the driver must lift EN to about 0.6 V against some 5 uA before OFF lets it go
XMKEEP EN OFF VSS VSS sg13_hv_nmos w=0.45u l=20u ng=1

* bias supply switch, and VIN_BIAS held at VSS while off, so leakage cannot start the multiplier
XMHEAD VIN_BIAS OFF VIN VIN sg13_hv_pmos w=20u l=0.5u ng=2
XMBOFF VIN_BIAS OFF VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1

* bias detector, a 1:2 copy of IB_START into rhigh, past an hv threshold near half the bias
* rhigh falls with temperature as the bias current rises, so the fraction stays near 0.4 to 0.5
XMBOK BOK IB_START VIN VIN sg13_hv_pmos w=1u l=2u ng=1
XRBOK BOK VSS VSS rhigh w=0.5u l=500u b=0

* VG release, RUN high once EN is high and the bias is up
XMRELU1 RELU VSS VIN VIN sg13_hv_pmos w=0.5u l=40u ng=1
XMRELU2 HOLDG VSS RELU VIN sg13_hv_pmos w=0.5u l=40u ng=1
XMRELB HOLDG BOK RELS VSS sg13_hv_nmos w=1u l=1u ng=1
XMRELE RELS EN VSS VSS sg13_hv_nmos w=1u l=1u ng=1
XMINV1P RUN HOLDG VIN VIN sg13_hv_pmos w=1u l=0.5u ng=1
XMINV1N RUN HOLDG VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XMINV2P VGOFF RUN VIN VIN sg13_hv_pmos w=1u l=0.5u ng=1
XMINV2N VGOFF RUN VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1

* VG pull-down, about 10 uA; with the bias off only leakage pulls VG up
* a stronger one made the operating point fall back to a transient start in the cold benches
XMVGOFF VG VGOFF VSS VSS sg13_hv_nmos w=0.5u l=20u ng=1

XCW1 GS VSS cparasitic c=3f
XCW2 OFF VSS cparasitic c=5f
XCW3 BOK VSS cparasitic c=3f
XCW4 HOLDG VSS cparasitic c=3f
XCW6 VGOFF VSS cparasitic c=5f
XCW7 VIN_BIAS VSS cparasitic c=10f

.ends weldo_startup
