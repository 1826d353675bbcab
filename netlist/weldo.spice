* weldo

.subckt weldo VIN VSS VOUT VREF VDDD VWLO VWHI LOAD0 LOAD1 LOAD2 LOAD3 SHORT TEST_EN
+ WIN_LO_OK WIN_HI_OK ILIM_OK TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 EN
XCORE VIN VSS VOUT VREF VDDD VWLO VWHI LOAD0 LOAD1 LOAD2 LOAD3 SHORT TEST_EN
+ WIN_LO_OK WIN_HI_OK ILIM_OK VFB EN weldo_core
XDIV VOUT VFB VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 weldo_divider
XCW1 VFB VSS cparasitic c=10f
.ends weldo

* everything but the divider, so the loop-gain bench can open the loop at the divider's input
.subckt weldo_core VIN VSS VOUT VREF VDDD VWLO VWHI LOAD0 LOAD1 LOAD2 LOAD3 SHORT TEST_EN
+ WIN_LO_OK WIN_HI_OK ILIM_OK VFB EN

XBIAS VIN_BIAS VSS VREF IB_EA IB_DRV IB_ILIM IB_WIN IB_START weldo_bias
XEA VIN VOUT VSS VREF VFB IB_EA IB_DRV IBUF HOLD N2 VG weldo_ea
XPASS VIN VG VOUT VSS ISENSE weldo_pass
XILIM VIN VSS VREF ISENSE N2 VG IB_ILIM IBUF ILIM_HV RUN weldo_ilim
XSTART VIN VOUT VSS IB_START HOLD EN VIN_BIAS VG RUN weldo_startup
XLOAD VOUT VSS VDDD LOAD0 LOAD1 LOAD2 LOAD3 SHORT weldo_testload
XWIN VIN VDDD VSS VOUT VWLO VWHI IB_WIN TEST_EN ILIM_HV WIN_LO_OK WIN_HI_OK ILIM_OK weldo_window

* wire loads between blocks
XCW1 VG VSS cparasitic c=50f
XCW2 N2 VSS cparasitic c=10f
XCW3 HOLD VSS cparasitic c=5f
XCW4 ISENSE VSS cparasitic c=20f
XCW5 IBUF VSS cparasitic c=10f
XCW6 IB_EA VSS cparasitic c=10f
XCW7 IB_DRV VSS cparasitic c=10f
XCW8 IB_ILIM VSS cparasitic c=10f
XCW9 IB_WIN VSS cparasitic c=10f
XCW10 IB_START VSS cparasitic c=10f
XCW11 ILIM_HV VSS cparasitic c=10f
XCW12 VIN_BIAS VSS cparasitic c=20f
XCW13 EN VSS cparasitic c=20f
XCW14 RUN VSS cparasitic c=10f

.ends weldo_core
