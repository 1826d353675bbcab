* weldo_window

.subckt weldo_window VIN VDDD VSS VOUT VWLO VWHI IB_WIN TEST_EN ILIM_HV WIN_LO_OK WIN_HI_OK ILIM_OK

* enable input
* 1 Mohm pull-down holds the detector off while VDDD is absent and TEST_EN floats
XRTE TEST_EN VSS VSS rhigh w=0.5u l=368u b=0

* enable up-shift
* ratioed stage instead of a latch, which could power up either way with VDDD at 0 V
* wide enough to beat the load with 1.08 V on the gate at ss_cold
XMSN SHIFT TEST_EN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
* long load, about 1.5 uA only while enabled
XMSP SHIFT VSS VIN VIN sg13_hv_pmos w=0.3u l=20u ng=1
* enable buffers, minimum hv inverters
XMEN1 EN_HV SHIFT VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMEP1 EN_HV SHIFT VIN VIN sg13_hv_pmos w=2u l=0.4u ng=1
XMEN2 ENB_HV EN_HV VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMEP2 ENB_HV EN_HV VIN VIN sg13_hv_pmos w=2u l=0.4u ng=1

* bias input
* diode, unit of 2 um by 2 um per 1 uA for every mirror below
XMBD PBIAS PBIAS VIN VIN sg13_hv_pmos w=4u l=2u ng=2
* series switch stops the 2 uA sink from VIN while disabled
XMBS IB_WIN ENB_HV PBIAS VIN sg13_hv_pmos w=4u l=0.4u ng=1
* pull-up turns every mirror off while disabled
XMBP PBIAS EN_HV VIN VIN sg13_hv_pmos w=1u l=0.4u ng=1

* reference keepers
* 1/16 of the unit, about 0.14 uA, moves a 1 kohm reference by 0.14 mV
* an open VWLO rises to VIN and an open VWHI falls to VSS, so both fail
XMKLO VWLO PBIAS VIN VIN sg13_hv_pmos w=0.5u l=4u ng=1
XMKF NBIAS PBIAS VIN VIN sg13_hv_pmos w=0.5u l=4u ng=1
XMKD NBIAS NBIAS VSS VSS sg13_hv_nmos w=0.5u l=4u ng=1
XMKHI VWHI NBIAS VSS VSS sg13_hv_nmos w=0.5u l=4u ng=1

* low comparator, high when VOUT > VWLO
* tail and second-stage load, 4 uA each
XMLT LO_TAIL PBIAS VIN VIN sg13_hv_pmos w=8u l=2u ng=4
XMLL LO_STAGE2 PBIAS VIN VIN sg13_hv_pmos w=8u l=2u ng=4
* input pair 80 um2, 0.5 mV sigma, bulk on the tail to cut the body effect at VIN = 3.0 V
XMLA LO_MIRROR VWLO LO_TAIL LO_TAIL sg13_hv_pmos w=40u l=2u ng=8
XMLB LO_STAGE1 VOUT LO_TAIL LO_TAIL sg13_hv_pmos w=40u l=2u ng=8
* long mirror load, 64 um2 for low offset
XMLM LO_MIRROR LO_MIRROR VSS VSS sg13_hv_nmos w=8u l=8u ng=1
XMLN LO_STAGE1 LO_MIRROR VSS VSS sg13_hv_nmos w=8u l=8u ng=1
* twice the mirror at twice its current, no systematic offset
XMLG LO_STAGE2 LO_STAGE1 VSS VSS sg13_hv_nmos w=16u l=8u ng=2
* clamp holds the output low while disabled
XMLC LO_STAGE2 ENB_HV VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
* 2 Mohm keeper reads low if the bias is lost while enabled
XRLK LO_STAGE2 VSS VSS rhigh w=0.5u l=735u b=0
* output buffer
XMLN1 LO_INV LO_STAGE2 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMLP1 LO_INV LO_STAGE2 VIN VIN sg13_hv_pmos w=2u l=0.4u ng=1
XMLN2 LO_OK_HV LO_INV VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMLP2 LO_OK_HV LO_INV VIN VIN sg13_hv_pmos w=2u l=0.4u ng=1

* high comparator, high when VOUT < VWHI
* sizes as in the low comparator
XMHT HI_TAIL PBIAS VIN VIN sg13_hv_pmos w=8u l=2u ng=4
XMHL HI_STAGE2 PBIAS VIN VIN sg13_hv_pmos w=8u l=2u ng=4
XMHA HI_MIRROR VOUT HI_TAIL HI_TAIL sg13_hv_pmos w=40u l=2u ng=8
XMHB HI_STAGE1 VWHI HI_TAIL HI_TAIL sg13_hv_pmos w=40u l=2u ng=8
XMHM HI_MIRROR HI_MIRROR VSS VSS sg13_hv_nmos w=8u l=8u ng=1
XMHN HI_STAGE1 HI_MIRROR VSS VSS sg13_hv_nmos w=8u l=8u ng=1
XMHG HI_STAGE2 HI_STAGE1 VSS VSS sg13_hv_nmos w=16u l=8u ng=2
XMHC HI_STAGE2 ENB_HV VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XRHK HI_STAGE2 VSS VSS rhigh w=0.5u l=735u b=0
XMHN1 HI_INV HI_STAGE2 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMHP1 HI_INV HI_STAGE2 VIN VIN sg13_hv_pmos w=2u l=0.4u ng=1
XMHN2 HI_OK_HV HI_INV VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMHP2 HI_OK_HV HI_INV VIN VIN sg13_hv_pmos w=2u l=0.4u ng=1

* current limit flag, high only while enabled and limiting
XMIIP ILIM_HVB ILIM_HV VIN VIN sg13_hv_pmos w=2u l=0.4u ng=1
XMIIN ILIM_HVB ILIM_HV VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
* NOR of ILIM_HVB and ENB_HV
* series pmos doubled for a symmetric edge
XMIP1 ILIM_NOR ILIM_HVB VIN VIN sg13_hv_pmos w=4u l=0.4u ng=1
XMIP2 ILIM_OK_HV ENB_HV ILIM_NOR VIN sg13_hv_pmos w=4u l=0.4u ng=1
XMIN1 ILIM_OK_HV ILIM_HVB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMIN2 ILIM_OK_HV ENB_HV VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1

* flag down-shift
* hv pull-down against a weak lv load, so a flag reads low whenever VIN is absent
* lv load 0.15 um by 10 um, about 0.6 uA from VDDD while a flag is high
XMDL LO_SHIFT LO_OK_HV VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMUL LO_SHIFT VSS VDDD VDDD sg13_lv_pmos w=0.15u l=10u ng=1
XMDH HI_SHIFT HI_OK_HV VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMUH HI_SHIFT VSS VDDD VDDD sg13_lv_pmos w=0.15u l=10u ng=1
XMDI ILIM_SHIFT ILIM_OK_HV VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMUI ILIM_SHIFT VSS VDDD VDDD sg13_lv_pmos w=0.15u l=10u ng=1

* flag drivers, lv inverters on VDDD
XMON1 WIN_LO_OK LO_SHIFT VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMOP1 WIN_LO_OK LO_SHIFT VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1
XMON2 WIN_HI_OK HI_SHIFT VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMOP2 WIN_HI_OK HI_SHIFT VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1
XMON3 ILIM_OK ILIM_SHIFT VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMOP3 ILIM_OK ILIM_SHIFT VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1

* wire loads
XCW1 SHIFT VSS cparasitic c=5f
XCW2 EN_HV VSS cparasitic c=5f
XCW3 ENB_HV VSS cparasitic c=15f
XCW4 PBIAS VSS cparasitic c=20f
XCW5 NBIAS VSS cparasitic c=2f
XCW6 LO_TAIL VSS cparasitic c=5f
XCW7 LO_MIRROR VSS cparasitic c=5f
XCW8 LO_STAGE1 VSS cparasitic c=5f
XCW9 LO_STAGE2 VSS cparasitic c=5f
XCW10 LO_INV VSS cparasitic c=3f
XCW11 LO_OK_HV VSS cparasitic c=10f
XCW12 HI_TAIL VSS cparasitic c=5f
XCW13 HI_MIRROR VSS cparasitic c=5f
XCW14 HI_STAGE1 VSS cparasitic c=5f
XCW15 HI_STAGE2 VSS cparasitic c=5f
XCW16 HI_INV VSS cparasitic c=3f
XCW17 HI_OK_HV VSS cparasitic c=10f
XCW18 ILIM_NOR VSS cparasitic c=2f
XCW23 ILIM_HVB VSS cparasitic c=3f
XCW19 ILIM_OK_HV VSS cparasitic c=10f
XCW20 LO_SHIFT VSS cparasitic c=3f
XCW21 HI_SHIFT VSS cparasitic c=3f
XCW22 ILIM_SHIFT VSS cparasitic c=3f

.ends weldo_window
