* weldo_ret_boost

.subckt weldo_ret_boost VIN VRET VSS VG IB_UP IB_DN IB_UB

* pull-up twin: a dip draws charge through CUP from the source of MUC, whose drain
* current the 10:1 copy lifts Y with; MUC's gate sits two diodes up from VSS
* with CUP on a diode from VIN, the VIN ramp alone lifted Y by 1.2 V in start-up
XMUB1 IB_UB IB_UB UB VSS sg13_hv_nmos w=2u l=2u ng=1
XMUB2 UB UB VSS VSS sg13_hv_nmos w=2u l=2u ng=1
XMUC UD IB_UB IB_UP VSS sg13_hv_nmos w=2u l=2u ng=1
XCUP IB_UP VRET cap_cmim w=15u l=15u
XMUD UD UD VIN VIN sg13_hv_pmos w=1u l=1u ng=1
XMUO Y UD VIN VIN sg13_hv_pmos w=10u l=1u ng=10

* pull-down twin: a rise pushes charge into IB_DN's diode, and the 10:1 copy pulls Y down
XMDD IB_DN IB_DN VSS VSS sg13_hv_nmos w=1u l=1u ng=1
XMDO Y IB_DN VSS VSS sg13_hv_nmos w=10u l=1u ng=10
XCDN IB_DN VRET cap_cmim w=15u l=15u

* Y drives VG through CC and rests near VRET through RY, so the twins' rest currents (0.44 uA at tt),
* which match only to some percent, never reach VG
XCC Y VG cap_cmim w=63u l=63u
XRY Y VRET VSS rhigh w=0.5u l=1470u b=0

* Y clamped to VRET within a diode drop either way, since the pull-down twin answers VRET's
* rise in start-up, and an unclamped Y would hold VG back through CC
XMYU Y Y VRET VSS sg13_hv_nmos w=0.5u l=2u ng=1
XMYD VRET VRET Y VSS sg13_hv_nmos w=0.5u l=2u ng=1

.ends weldo_ret_boost
