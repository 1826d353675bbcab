* weldo_ea

.subckt weldo_ea VIN VOUT VSS VREF VFB IB_EA IB_DRV IBUF HOLD N2 VG

* stage 1 tail, 12:1 mirror of IB_EA from VOUT
XMP1 IB_EA IB_EA VOUT VOUT sg13_lv_pmos w=2u l=2u ng=1
XMP2 TAIL IB_EA VOUT VOUT sg13_lv_pmos w=24u l=2u ng=12

* input pair, 20 um2 each for 0.5 mV sigma
* VFB drives the diode side, so n1 rises with VFB
XMIN1 D1 VFB TAIL TAIL sg13_lv_pmos w=20u l=1u ng=4
XMIN2 HOLD VREF TAIL TAIL sg13_lv_pmos w=20u l=1u ng=4

* mirror, 80 um2 each, long enough that its share of the offset stays under the pair's
XMM1 D1 D1 VSS VSS sg13_lv_nmos w=20u l=4u ng=4
XMM2 HOLD D1 VSS VSS sg13_lv_nmos w=20u l=4u ng=4

* stage 2 common source, short for a high n1 pole
* width puts n1 at the mirror's voltage at typical, so the systematic offset stays small
XMCS Y HOLD VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2
* cascode from VOUT shields the lv drain from N2
XMCA N2 VOUT Y VSS sg13_hv_nmos w=4u l=0.45u ng=1

* gain-setting load to VSS, 125 kohm
XRL N2 VSS VSS rppd w=0.5u l=237u b=0

* stage 2 source, 9:1 cascoded mirror of IB_DRV
XMD1 PA PA VIN VIN sg13_hv_pmos w=2u l=2u ng=1
XMD2 IB_DRV IB_DRV PA PA sg13_hv_pmos w=1u l=1u ng=1
XMS1 X PA VIN VIN sg13_hv_pmos w=18u l=2u ng=3
XMS2 N2 IB_DRV X X sg13_hv_pmos w=9u l=1u ng=3

* buffer follower, body at its own source so VIN stays off VG
* wide so that VG can fall below 0.95 V in a short
XMBF VSS N2 VG VG sg13_hv_pmos w=160u l=0.4u ng=16

* buffer pull-up, 10:1 of IB_DRV plus 1:1 of IBUF
* single devices, because VIN - VG is only 0.6 V at ss_cold
XMPU1 VG PA VIN VIN sg13_hv_pmos w=20u l=2u ng=4
XMB1 IBUF IBUF VIN VIN sg13_hv_pmos w=20u l=1u ng=4
XMPU2 VG IBF VIN VIN sg13_hv_pmos w=20u l=1u ng=4

* IBUF filter, 1 Mohm and 2 pF at 80 kHz
* IBUF follows the sense current, which follows VG, so an unfiltered copy closes a positive loop through the buffer that rings in a short
XRF IBUF IBF VSS rhigh w=0.5u l=368u b=0
XCF IBF VIN cap_cmim w=36u l=36u

.ends weldo_ea
