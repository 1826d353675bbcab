* weldo_ret_ea

.subckt weldo_ret_ea VIN VRET VSS VREF VFB IB_EA IB_START VG

* tail, 4:1 mirror of IB_EA from VRET, 170 nA at tt
XMT1 IB_EA IB_EA VRET VRET sg13_lv_pmos w=2u l=4u ng=1
XMT2 TAIL IB_EA VRET VRET sg13_lv_pmos w=8u l=4u ng=4

* input pair, 160 um2 each
XMIN1 DF VFB TAIL TAIL sg13_lv_pmos w=40u l=4u ng=4
XMIN2 DR VREF TAIL TAIL sg13_lv_pmos w=40u l=4u ng=4

* diode loads and their copies, 128 um2: in weak inversion each mirror's offset counts at the input as the pair's does
XMLF DF DF VSS VSS sg13_hv_nmos w=16u l=8u ng=2
XMLR DR DR VSS VSS sg13_hv_nmos w=16u l=8u ng=2
XMDN VG DR VSS VSS sg13_hv_nmos w=16u l=8u ng=2
XMCF PU DF VSS VSS sg13_hv_nmos w=16u l=8u ng=2
XMPU1 PU PU VIN VIN sg13_hv_pmos w=8u l=8u ng=1
XMPU2 VG PU VIN VIN sg13_hv_pmos w=8u l=8u ng=1

* standing 20 nA up into VG, balanced by a 23 nA tail copy into DR that only a live stage 1 carries
* with VRET too low for stage 1, VG keeps rising after the kick ends
XMT3 DR IB_EA VRET VRET sg13_lv_pmos w=1u l=4u ng=1
XMK1 IB_START IB_START VIN VIN sg13_hv_pmos w=2u l=8u ng=1
XMK2 VG IB_START VIN VIN sg13_hv_pmos w=2u l=8u ng=1

* start-up kick, 8 x 20 nA into VG until the pair steers a share of the tail to DR
* a half copy of DR takes GS once DR carries 40 nA, before VRET reaches its level;
* a detector on VRET stopped the kick near 0.6 V, and at ss_cold VRET then stalled near 0.85 V
XMK3 KD IB_START VIN VIN sg13_hv_pmos w=16u l=8u ng=8
XMK4 VG GS KD VSS sg13_hv_nmos w=2u l=1u ng=1
XMK5 GS IB_START VIN VIN sg13_hv_pmos w=2u l=8u ng=1
XMSR GS DR VSS VSS sg13_hv_nmos w=8u l=8u ng=1

.ends weldo_ret_ea
