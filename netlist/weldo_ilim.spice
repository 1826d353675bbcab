* weldo_ilim

.subckt weldo_ilim VIN VSS VREF ISENSE N2 VG IB_ILIM IBUF ILIM_HV RUN

* bias
* four 1u/8u fingers at 0.5 uA each, the unit for every tail below
XMBIAS IB_ILIM IB_ILIM VIN VIN sg13_hv_pmos w=4u l=8u ng=4
* one unit, 0.5 uA
XMBIASP BIAS_N IB_ILIM VIN VIN sg13_hv_pmos w=1u l=8u ng=1
* long, matches the sink
XMBIASN BIAS_N BIAS_N VSS VSS sg13_hv_nmos w=1u l=4u ng=1

* sense supply and cascode loop
* wide, overdrive stays inside the 0.26 V left between VIN and ISENSE
XMSUPPLY ISENSE MIRROR_GATE VIN VIN sg13_hv_pmos w=400u l=1u ng=40
* small W/L sets ISENSE about 0.26 V below VIN and keeps the local loop slow
XMCASCODE MIRROR_GATE IB_ILIM ISENSE VIN sg13_hv_pmos w=1u l=1u ng=1
* 0.5 uA, copy of the bias branch
XMSINK MIRROR_GATE BIAS_N VSS VSS sg13_hv_nmos w=1u l=4u ng=1
* Miller capacitor across the supply device splits the two poles of the cascode loop
* without it the loop rings at 12 MHz in a short and during the recovery ramp
XCC MIRROR_GATE ISENSE cap_cmim w=13u l=13u

* copy into RS
* 1:8 of the supply device
XMCOPY SENSE_COPY MIRROR_GATE VIN VIN sg13_hv_pmos w=50u l=1u ng=5
* 64x the cascode W/L, same density at the limit, so both drains sit alike
XMCOPYCAS RS_TOP IB_ILIM SENSE_COPY VIN sg13_hv_pmos w=64u l=1u ng=8

* RS, limit at the tap, flag at the top, fast path's tap below
* flag trips near 89 % of the limit
XRFLAG RS_TOP RS_TAP VSS rppd w=2u l=17u b=0
* 12 kohm in two pieces, centred for 40 mA in a short at tt
* RS_FAST reaches VREF at 1.10 times the limit
XRFAST RS_TAP RS_FAST VSS rppd w=2u l=8.6u b=0
XRLIMIT RS_FAST VSS VSS rppd w=2.2u l=95u b=0

* buffer pull-up copy
* 1:8 of the supply device
XMBUFCOPY BUF_MIRROR MIRROR_GATE VIN VIN sg13_hv_pmos w=50u l=1u ng=5
* 1:3 mirror, IBUF is 3/8 of the sense current
XMBUFDIODE BUF_MIRROR BUF_MIRROR VSS VSS sg13_hv_nmos w=4u l=1u ng=1
XMBUF IBUF BUF_MIRROR VSS VSS sg13_hv_nmos w=12u l=1u ng=3

* limit amplifier
* two units, 1 uA
XMLTAIL LIMIT_TAIL IB_ILIM VIN VIN sg13_hv_pmos w=2u l=8u ng=2
* input pair, own wells
XMLREF LIMIT_OUT VREF LIMIT_TAIL LIMIT_TAIL sg13_hv_pmos w=4u l=2u ng=1
XMLSENSE LIMIT_DIODE RS_TAP LIMIT_TAIL LIMIT_TAIL sg13_hv_pmos w=4u l=2u ng=1
* long load for gain
XMLDIODE LIMIT_DIODE LIMIT_DIODE VSS VSS sg13_hv_nmos w=2u l=4u ng=1
XMLMIRROR LIMIT_OUT LIMIT_DIODE VSS VSS sg13_hv_nmos w=2u l=4u ng=1
* 2.4 pF dominant pole of the limit loop. Below about 1.4 pF the loop rings in a short at ss_cold.
XCLIMIT LIMIT_OUT VSS cap_cmim w=40u l=40u

* N2 pull-down
* sinks 80 uA with N2 near 0.2 V, about 5 fF on N2
XMPULL N2 LIMIT_OUT VSS VSS sg13_hv_nmos w=16u l=0.5u ng=2

* flag comparator
* one unit, 0.5 uA
XMFTAIL FLAG_TAIL IB_ILIM VIN VIN sg13_hv_pmos w=1u l=8u ng=1
* same pair and load as the limit amplifier
XMFREF FLAG_OUT VREF FLAG_TAIL FLAG_TAIL sg13_hv_pmos w=4u l=2u ng=1
XMFSENSE FLAG_DIODE RS_TOP FLAG_TAIL FLAG_TAIL sg13_hv_pmos w=4u l=2u ng=1
XMFDIODE FLAG_DIODE FLAG_DIODE VSS VSS sg13_hv_nmos w=2u l=4u ng=1
XMFMIRROR FLAG_OUT FLAG_DIODE VSS VSS sg13_hv_nmos w=2u l=4u ng=1
* gain stage against one unit, draws current only while the flag is high
XMFGAIN FLAG_STAGE FLAG_OUT VSS VSS sg13_hv_nmos w=2u l=4u ng=1
XMFLOAD FLAG_STAGE IB_ILIM VIN VIN sg13_hv_pmos w=1u l=8u ng=1
* holds the gain stage high while the regulator is off, since its load and input then carry
* only leakage and left it between the rails, where the inverter below drew 64 uA at tt
XMFOFF FLAG_STAGE RUN VIN VIN sg13_hv_pmos w=0.5u l=0.5u ng=1
* minimum inverter, drives one gate
XMFINVP ILIM_HV FLAG_STAGE VIN VIN sg13_hv_pmos w=1u l=0.5u ng=1
XMFINVN ILIM_HV FLAG_STAGE VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1

* fast path
* VREF reaches the pair through a filter, because the tail swings with the load and its
* gate capacitance on VREF alone closes a loop through the amplifier that oscillates near 7 MHz
XRVREF VREF VREF_FAST VSS rhigh w=0.5u l=368u b=0
XCVREF VREF_FAST VSS cap_cmim w=26u l=26u
* tail, one bias unit so that FAST always returns to 0 V below the threshold, and 1:400
* of the supply device, 0.7 uA at the threshold, so that it slews with the sense current
XMFASTBIAS FAST_TAIL IB_ILIM VIN VIN sg13_hv_pmos w=1u l=8u ng=1
XMFASTCOPY FAST_COPY MIRROR_GATE VIN VIN sg13_hv_pmos w=1u l=1u ng=1
XMFASTCAS FAST_TAIL IB_ILIM FAST_COPY VIN sg13_hv_pmos w=2u l=1u ng=1
* wells at VIN, so the tail's swing reaches VREF_FAST through the small Cgs alone
XMFASTREF FAST VREF_FAST FAST_TAIL VIN sg13_hv_pmos w=10u l=4u ng=2
XMFASTSENSE FAST_DIODE RS_FAST FAST_TAIL VIN sg13_hv_pmos w=10u l=4u ng=2
XMFASTDIODE FAST_DIODE FAST_DIODE VSS VSS sg13_hv_nmos w=10u l=4u ng=2
XMFASTMIRROR FAST FAST_DIODE VSS VSS sg13_hv_nmos w=10u l=4u ng=2
* kick from the sense drain, which falls well below its cascode level only while the
* pass current rises faster than the supply device's gate can follow. Its source is the
* copy's drain, which sits where ISENSE does, so it does not leak into FAST when hot.
XMFASTKICK FAST ISENSE SENSE_COPY VIN sg13_hv_pmos w=4u l=0.5u ng=1
* FAST integrates the excess, and RZ adds the zero that keeps the path stable
XRZ FAST FAST_Z VSS rhigh w=0.5u l=11u b=0
XCZ FAST_Z VSS cap_cmim w=36u l=36u
XMFASTPULL VG FAST FAST_PULL VSS sg13_hv_nmos w=40u l=0.45u ng=4
XRFASTPULL FAST_PULL VSS VSS rppd w=1u l=4u b=0

* wire loads
XCW1 BIAS_N VSS cparasitic c=3f
XCW2 MIRROR_GATE VSS cparasitic c=20f
XCW3 SENSE_COPY VSS cparasitic c=10f
XCW4 RS_TOP VSS cparasitic c=5f
XCW5 RS_TAP VSS cparasitic c=5f
XCW6 BUF_MIRROR VSS cparasitic c=5f
XCW7 LIMIT_TAIL VSS cparasitic c=3f
XCW8 LIMIT_DIODE VSS cparasitic c=3f
XCW9 LIMIT_OUT VSS cparasitic c=5f
XCW10 FLAG_TAIL VSS cparasitic c=3f
XCW11 FLAG_DIODE VSS cparasitic c=3f
XCW12 FLAG_OUT VSS cparasitic c=3f
XCW13 FLAG_STAGE VSS cparasitic c=3f
XCW14 FAST_COPY VSS cparasitic c=5f
XCW15 FAST_TAIL VSS cparasitic c=3f
XCW16 FAST_DIODE VSS cparasitic c=3f
XCW17 FAST VSS cparasitic c=5f
XCW18 RS_FAST VSS cparasitic c=3f

.ends weldo_ilim
