* weldo_ret_pass

.subckt weldo_ret_pass VIN VG VRET VSS

* follower, 40 fingers of 10 um; VG - VRET moves 0.18 to 0.25 V from 10 uA to 1 mA
XMPASS VIN VG VRET VSS sg13_hv_nmos w=400u l=0.45u ng=40

* gate clamp, three diodes from VG to VRET; with VRET shorted, stage 1 is dead and the kick pulls VG to VIN
XMCL1 VG VG C1 VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMCL2 C1 C1 C2 VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMCL3 C2 C2 VRET VSS sg13_hv_nmos w=2u l=0.45u ng=1

* 1 pF at VG, which with CUP, CDN and CC sets the twins' gain from VRET to VG
XCVG VG VSS cap_cmim w=26u l=26u

.ends weldo_ret_pass
