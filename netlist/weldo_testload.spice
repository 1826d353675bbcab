* weldo_testload

.subckt weldo_testload VOUT VSS VDDD LOAD0 LOAD1 LOAD2 LOAD3 SHORT

* load units, 220 ohm of rppd and a 20 ohm switch for 5 mA at 1.2 V
XRU0 VOUT DR0 VSS rppd w=6u l=4.6u b=0
XRU1 VOUT DR1 VSS rppd w=6u l=4.6u b=0
XRU2 VOUT DR2 VSS rppd w=6u l=4.6u b=0
XRU3 VOUT DR3 VSS rppd w=6u l=4.6u b=0
XMS0 DR0 G0 VSS VSS sg13_lv_nmos w=40u l=0.13u ng=8
XMS1 DR1 G1 VSS VSS sg13_lv_nmos w=40u l=0.13u ng=8
XMS2 DR2 G2 VSS VSS sg13_lv_nmos w=40u l=0.13u ng=8
XMS3 DR3 G3 VSS VSS sg13_lv_nmos w=40u l=0.13u ng=8

* short switch, 3 ohm keeps VOUT near 0.1 V at the limit
XMSH VOUT GSH VSS VSS sg13_lv_nmos w=300u l=0.13u ng=30

* drivers on VDDD
XMI0P B0 LOAD0 VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1
XMI0N B0 LOAD0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMO0P D0 B0 VDDD VDDD sg13_lv_pmos w=4u l=0.13u ng=1
XMO0N D0 B0 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMI1P B1 LOAD1 VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1
XMI1N B1 LOAD1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMO1P D1 B1 VDDD VDDD sg13_lv_pmos w=4u l=0.13u ng=1
XMO1N D1 B1 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMI2P B2 LOAD2 VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1
XMI2N B2 LOAD2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMO2P D2 B2 VDDD VDDD sg13_lv_pmos w=4u l=0.13u ng=1
XMO2N D2 B2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMI3P B3 LOAD3 VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1
XMI3N B3 LOAD3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMO3P D3 B3 VDDD VDDD sg13_lv_pmos w=4u l=0.13u ng=1
XMO3N D3 B3 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMISP BS SHORT VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1
XMISN BS SHORT VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMOSP GP BS VDDD VDDD sg13_lv_pmos w=16u l=0.13u ng=4
XMOSN GSH BS VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2

* the short closes through RSLOW for a gate edge near 100 ns and opens at full speed
* a 1 ns edge draws several hundred mA from COUT through its ESL and rings VOUT above 1.3 V
XRSLOW GP GSH VSS rhigh w=0.5u l=40u b=0

* gate resistors, edges of about 50 ns on each unit
* a 1 ns edge steps the load current into the ESL of COUT and rings VOUT by 100 mV
XRG0 D0 G0 VSS rhigh w=0.5u l=74u b=0
XRG1 D1 G1 VSS rhigh w=0.5u l=74u b=0
XRG2 D2 G2 VSS rhigh w=0.5u l=74u b=0
XRG3 D3 G3 VSS rhigh w=0.5u l=74u b=0

* pull-downs hold every switch off while VDDD is absent, through the gate resistors
XRP0 D0 VSS VSS rhigh w=0.5u l=100u b=0
XRP1 D1 VSS VSS rhigh w=0.5u l=100u b=0
XRP2 D2 VSS VSS rhigh w=0.5u l=100u b=0
XRP3 D3 VSS VSS rhigh w=0.5u l=100u b=0
XRPS GP VSS VSS rhigh w=0.5u l=100u b=0

* wire loads
XCW0 G0 VSS cparasitic c=5f
XCW1 G1 VSS cparasitic c=5f
XCW2 G2 VSS cparasitic c=5f
XCW3 G3 VSS cparasitic c=5f
XCW4 GSH VSS cparasitic c=10f
XCW5 B0 VSS cparasitic c=2f
XCW6 B1 VSS cparasitic c=2f
XCW7 B2 VSS cparasitic c=2f
XCW8 B3 VSS cparasitic c=2f
XCW9 BS VSS cparasitic c=2f
XCW15 D0 VSS cparasitic c=2f
XCW16 D1 VSS cparasitic c=2f
XCW17 D2 VSS cparasitic c=2f
XCW18 D3 VSS cparasitic c=2f
XCW14 GP VSS cparasitic c=3f
XCW10 DR0 VSS cparasitic c=5f
XCW11 DR1 VSS cparasitic c=5f
XCW12 DR2 VSS cparasitic c=5f
XCW13 DR3 VSS cparasitic c=5f

.ends weldo_testload
