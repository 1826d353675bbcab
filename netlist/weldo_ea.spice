* weldo_ea

.subckt weldo_ea VIN VOUT VSS VREF VFB IB_EA IB_DRV IBUF HOLD N2 VG

* stage 1 tail, 12:1 mirror of IB_EA from VOUT
* 4 um long, because at 2 um the diode's flicker noise, multiplied 12 times, was 10 uV at VOUT
XMP1 IB_EA IB_EA VOUT VOUT sg13_lv_pmos w=4u l=4u ng=1
XMP2 TAIL IB_EA VOUT VOUT sg13_lv_pmos w=48u l=4u ng=12

* input pair, 128 um2 each: its flicker noise sets the output noise and its mismatch the offset
* VFB drives the diode side, so n1 rises with VFB
XMIN1 D1 VFB TAIL TAIL sg13_lv_pmos w=64u l=2u ng=16
XMIN2 HOLD VREF TAIL TAIL sg13_lv_pmos w=64u l=2u ng=16

* mirror, 8 um long and near 0.25 V overdrive: its gm is low beside the pair's,
* so its flicker noise and mismatch count little at the input
XMM1 D1 D1 VSS VSS sg13_lv_nmos w=7.5u l=8u ng=2
XMM2 HOLD D1 VSS VSS sg13_lv_nmos w=7.5u l=8u ng=2
* gain-setting resistor across the mirror, about 380 kohm, which holds n1's pole near 12 MHz
* against the larger pair; rppd, whose flat temperature curve keeps stage 1's gain alike at every corner
XRG HOLD D1 VSS rppd w=0.5u l=719.7u b=0

* stage 2 common source, 2 um long like the mirror and at the mirror's current density,
* so HOLD sits at D1 at every corner and the systematic offset stays under 0.5 mV
XMCS Y HOLD VSS VSS sg13_lv_nmos w=2.4u l=2u ng=1
* cascode from VOUT shields the lv drain from N2
XMCA N2 VOUT Y VSS sg13_hv_nmos w=4u l=0.45u ng=1

* gain-setting load to VSS, 110 kohm, about 13 uA at N2's 1.5 V
XRL N2 VSS VSS rppd w=0.5u l=208.5u b=0

* stage 2 source, 12.5:1 cascoded mirror of IB_DRV, 25 uA
* large beside the load's current, so the common-source device's share follows the bias
XMD1 PA PA VIN VIN sg13_hv_pmos w=2u l=2u ng=1
XMD2 IB_DRV IB_DRV PA PA sg13_hv_pmos w=1u l=1u ng=1
XMS1 X PA VIN VIN sg13_hv_pmos w=25u l=2u ng=3
XMS2 N2 IB_DRV X X sg13_hv_pmos w=12.5u l=1u ng=3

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
