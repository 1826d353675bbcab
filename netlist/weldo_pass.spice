* weldo_pass

.subckt weldo_pass VIN VG VOUT VSS ISENSE

* pass follower, 15 devices of ten 20 um fingers; 2.40 V gate at 20 mA, ss_cold
* split because one 150-finger device runs 17 to 48 % above 150 sense fingers in the kit's model
XMPASS1 VIN VG VOUT VSS sg13_hv_nmos w=200u l=0.6u ng=10
XMPASS2 VIN VG VOUT VSS sg13_hv_nmos w=200u l=0.6u ng=10
XMPASS3 VIN VG VOUT VSS sg13_hv_nmos w=200u l=0.6u ng=10
XMPASS4 VIN VG VOUT VSS sg13_hv_nmos w=200u l=0.6u ng=10
XMPASS5 VIN VG VOUT VSS sg13_hv_nmos w=200u l=0.6u ng=10
XMPASS6 VIN VG VOUT VSS sg13_hv_nmos w=200u l=0.6u ng=10
XMPASS7 VIN VG VOUT VSS sg13_hv_nmos w=200u l=0.6u ng=10
XMPASS8 VIN VG VOUT VSS sg13_hv_nmos w=200u l=0.6u ng=10
XMPASS9 VIN VG VOUT VSS sg13_hv_nmos w=200u l=0.6u ng=10
XMPASS10 VIN VG VOUT VSS sg13_hv_nmos w=200u l=0.6u ng=10
XMPASS11 VIN VG VOUT VSS sg13_hv_nmos w=200u l=0.6u ng=10
XMPASS12 VIN VG VOUT VSS sg13_hv_nmos w=200u l=0.6u ng=10
XMPASS13 VIN VG VOUT VSS sg13_hv_nmos w=200u l=0.6u ng=10
XMPASS14 VIN VG VOUT VSS sg13_hv_nmos w=200u l=0.6u ng=10
XMPASS15 VIN VG VOUT VSS sg13_hv_nmos w=200u l=0.6u ng=10

* sense device, one finger of the same shape, ratio 1:150
XMSENSE ISENSE VG VOUT VSS sg13_hv_nmos w=20u l=0.6u ng=1

* gate clamp, three diodes hold VG - VOUT under 3.0 V at 100 uA
XMCL1 VG VG C1 VSS sg13_hv_nmos w=40u l=0.6u ng=2
XMCL2 C1 C1 C2 VSS sg13_hv_nmos w=40u l=0.6u ng=2
XMCL3 C2 C2 VOUT VSS sg13_hv_nmos w=40u l=0.6u ng=2

.ends weldo_pass
