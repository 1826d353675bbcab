* weldo_bias

.subckt weldo_bias VIN VSS VREF IB_EA IB_DRV IB_ILIM IB_WIN IB_START

* beta multiplier, 8:1 in weak inversion, 2 uA a branch
* both mirrors cascoded, so no bottom device sees VIN move
XMP1 PA1 PG VIN VIN sg13_hv_pmos w=4u l=4u ng=1
XMPC1 NC PC PA1 VIN sg13_hv_pmos w=8u l=2u ng=2
XMNC1 NB NC NA1 VSS sg13_hv_nmos w=16u l=8u ng=4
XMN1 NA1 NB VSS VSS sg13_hv_nmos w=8u l=4u ng=2

XMP2 PA2 PG VIN VIN sg13_hv_pmos w=4u l=4u ng=1
XMPC2 PG PC PA2 VIN sg13_hv_pmos w=8u l=2u ng=2
XMNC2 PC NC NA2 VSS sg13_hv_nmos w=16u l=8u ng=4
XMN2 NA2 NB RS VSS sg13_hv_nmos w=64u l=4u ng=16
XRB RS VSS VSS rppd w=1u l=200u b=0

* cascode gates, one branch current across each
* rhigh, whose falling resistance holds the drop at 0.55 to 0.7 V while the current rises with temperature
* with only 0.2 V across them the hv bottom devices were barely saturated and the outputs moved by 0.5 %/V
XRN NC NB VSS rhigh w=0.5u l=100u b=0
XRP PG PC VSS rhigh w=0.5u l=100u b=0

* start-up, a weak pull-up kicks NB until the core runs
XMS1 ST1 VSS VIN VIN sg13_hv_pmos w=0.5u l=40u ng=1
XMS2 ST VSS ST1 VIN sg13_hv_pmos w=0.5u l=40u ng=1
XMS3 ST NB VSS VSS sg13_hv_nmos w=4u l=1u ng=1
XMS4 PC ST NB VSS sg13_hv_nmos w=1u l=1u ng=1
* charges the IB_DRV filter while ST is high, so IB_DRV need not wait for the filter to follow NB
* a switch across the filter resistor instead broke the operating point of the whole regulator
XMS5 PC ST NBF VSS sg13_hv_nmos w=1u l=1u ng=1
* 0.15 pF slows the kick's onset
* without it, runs of the whole regulator stopped with "timestep too small" as the kick began or as a load switched
XCST ST VSS cap_cmim w=10u l=10u

* output sinks, 2 uA each, cascoded like the core
XMO1 O1 NB VSS VSS sg13_hv_nmos w=8u l=4u ng=2
* IB_EA follows VOUT, not VIN, so its cascode is small
* at 16 um by 8 um its capacitance on IB_EA stopped the short-circuit transient from converging as VOUT fell
XMC1 IB_EA NC O1 VSS sg13_hv_nmos w=4u l=1u ng=1
XMO3 O3 NB VSS VSS sg13_hv_nmos w=8u l=4u ng=2
XMC3 IB_ILIM NC O3 VSS sg13_hv_nmos w=16u l=8u ng=4
XMO4 O4 NB VSS VSS sg13_hv_nmos w=8u l=4u ng=2
XMC4 IB_WIN NC O4 VSS sg13_hv_nmos w=16u l=8u ng=4
XMO5 O5 NB VSS VSS sg13_hv_nmos w=8u l=4u ng=2
XMC5 IB_START NC O5 VSS sg13_hv_nmos w=16u l=8u ng=4

* IB_DRV sink, gate filtered
* the core's current still moves by about 3 %/V at 100 kHz, which the stage 2 source would copy 9:1 into N2
* 1 Mohm and 2.4 pF put a pole near 65 kHz, and a larger capacitor gains little PSR but delays IB_DRV at start-up
XMO2 O2 NBF VSS VSS sg13_hv_nmos w=8u l=4u ng=2
XMC2 IB_DRV NC O2 VSS sg13_hv_nmos w=16u l=8u ng=4
XRF NB NBF VSS rhigh w=0.5u l=368u b=0
* MIM, because an lv gate leaks enough at 105 C to drop IB_DRV by 18 % through the resistor
XCF NBF VSS cap_cmim w=40u l=40u

* VREF pull-down, 1/20 of a branch, so an open VREF falls instead of rising with the pair's leakage
* VREF is fixed, so this copy needs no cascode
XMO6 VREF NB VSS VSS sg13_hv_nmos w=0.5u l=5u ng=1


.ends weldo_bias
