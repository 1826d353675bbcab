* weldo_divider
* tap k = 15 - c for the two's-complement code c on TRIM4..TRIM0, so positive
* codes lower the tap and raise VOUT, and 00000 (the pull-downs) picks TP15

.subckt weldo_divider VOUT VFB VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4

* arms: three equal 40 kohm units, each two 4 um by 300 um pieces in series.
* That is the resistance of one 2 um by 300 um piece on four times its area,
* which halves the kit's sheet mismatch: 0.025 % sigma on the ratio
XRL1A VSS JL1 VSS rppd w=4u l=300u b=0
XRL1B JL1 TP0 VSS rppd w=4u l=300u b=0
XRU1A TE14 JU1 VSS rppd w=4u l=300u b=0
XRU1B JU1 MID VSS rppd w=4u l=300u b=0
XRU2A MID JU2 VSS rppd w=4u l=300u b=0
XRU2B JU2 VOUT VSS rppd w=4u l=300u b=0

* step units, one per tap: 7 um by 2.1 um, about 88 ohm (78 body, 10 in the two
* ends), 0.21 % of VOUT a step; 2.1 um keeps the ends a small share, so a step
* tracks the arms over the kit's sheet and end-resistance corners
XS1 TP0 TP1 VSS rppd w=7u l=2.1u b=0
XS2 TP1 TP2 VSS rppd w=7u l=2.1u b=0
XS3 TP2 TP3 VSS rppd w=7u l=2.1u b=0
XS4 TP3 TP4 VSS rppd w=7u l=2.1u b=0
XS5 TP4 TP5 VSS rppd w=7u l=2.1u b=0
XS6 TP5 TP6 VSS rppd w=7u l=2.1u b=0
XS7 TP6 TP7 VSS rppd w=7u l=2.1u b=0
XS8 TP7 TP8 VSS rppd w=7u l=2.1u b=0
XS9 TP8 TP9 VSS rppd w=7u l=2.1u b=0
XS10 TP9 TP10 VSS rppd w=7u l=2.1u b=0
XS11 TP10 TP11 VSS rppd w=7u l=2.1u b=0
XS12 TP11 TP12 VSS rppd w=7u l=2.1u b=0
XS13 TP12 TP13 VSS rppd w=7u l=2.1u b=0
XS14 TP13 TP14 VSS rppd w=7u l=2.1u b=0
XS15 TP14 TP15 VSS rppd w=7u l=2.1u b=0
XS16 TP15 TP16 VSS rppd w=7u l=2.1u b=0
XS17 TP16 TP17 VSS rppd w=7u l=2.1u b=0
XS18 TP17 TP18 VSS rppd w=7u l=2.1u b=0
XS19 TP18 TP19 VSS rppd w=7u l=2.1u b=0
XS20 TP19 TP20 VSS rppd w=7u l=2.1u b=0
XS21 TP20 TP21 VSS rppd w=7u l=2.1u b=0
XS22 TP21 TP22 VSS rppd w=7u l=2.1u b=0
XS23 TP22 TP23 VSS rppd w=7u l=2.1u b=0
XS24 TP23 TP24 VSS rppd w=7u l=2.1u b=0
XS25 TP24 TP25 VSS rppd w=7u l=2.1u b=0
XS26 TP25 TP26 VSS rppd w=7u l=2.1u b=0
XS27 TP26 TP27 VSS rppd w=7u l=2.1u b=0
XS28 TP27 TP28 VSS rppd w=7u l=2.1u b=0
XS29 TP28 TP29 VSS rppd w=7u l=2.1u b=0
XS30 TP29 TP30 VSS rppd w=7u l=2.1u b=0
XS31 TP30 TP31 VSS rppd w=7u l=2.1u b=0

* fourteen more step units above TP31 centre TP15 on one third:
* RL1 + 15 Rs = (RL1 + RU1 + RU2 + 45 Rs) / 3 with equal arm units
XE1 TP31 TE1 VSS rppd w=7u l=2.1u b=0
XE2 TE1 TE2 VSS rppd w=7u l=2.1u b=0
XE3 TE2 TE3 VSS rppd w=7u l=2.1u b=0
XE4 TE3 TE4 VSS rppd w=7u l=2.1u b=0
XE5 TE4 TE5 VSS rppd w=7u l=2.1u b=0
XE6 TE5 TE6 VSS rppd w=7u l=2.1u b=0
XE7 TE6 TE7 VSS rppd w=7u l=2.1u b=0
XE8 TE7 TE8 VSS rppd w=7u l=2.1u b=0
XE9 TE8 TE9 VSS rppd w=7u l=2.1u b=0
XE10 TE9 TE10 VSS rppd w=7u l=2.1u b=0
XE11 TE10 TE11 VSS rppd w=7u l=2.1u b=0
XE12 TE11 TE12 VSS rppd w=7u l=2.1u b=0
XE13 TE12 TE13 VSS rppd w=7u l=2.1u b=0
XE14 TE13 TE14 VSS rppd w=7u l=2.1u b=0

* end dummies, both ends on VSS
XRD1 VSS VSS VSS rppd w=4u l=300u b=0
XRD2 VSS VSS VSS rppd w=4u l=300u b=0
XSD1 VSS VSS VSS rppd w=7u l=2.1u b=0
XSD2 VSS VSS VSS rppd w=7u l=2.1u b=0

* feed-forward across the upper arm, at the nominal tap: the string's 27 kohm
* holds it there while the switches are dark, where on VFB it would lift VFB
* to 0.6 to 0.9 of VOUT in start-up (design review DR-25)
XCFF VOUT TP15 cap_cmim w=16u l=16u

* bleed, nominal tap to VFB: seven 1.09 Mohm rhigh units, 7.6 Mohm (5.7 to
* 9.5 over the kit's corners). It holds VFB on TP15 while VOUT is below about
* 0.85 V and the switches cannot pass a 0.3 V tap; against the tree's few
* kilohms it compresses the range by well under 0.1 %
XRB1 TP15 B1 VSS rhigh w=0.5u l=368u b=0
XRB2 B1 B2 VSS rhigh w=0.5u l=368u b=0
XRB3 B2 B3 VSS rhigh w=0.5u l=368u b=0
XRB4 B3 B4 VSS rhigh w=0.5u l=368u b=0
XRB5 B4 B5 VSS rhigh w=0.5u l=368u b=0
XRB6 B5 B6 VSS rhigh w=0.5u l=368u b=0
XRB7 B6 VFB VSS rhigh w=0.5u l=368u b=0

* decoder on VOUT: TRIMn reaches two gates and a pull-down only, so an absent
* VDDD reads 00000; DnN is the inverse of bit n, Dn the bit
* pull-downs, 0.15 um by 10 um with the 0.8 V string node MID on the gate:
* about 1 uA from a driven pin at ff_hot (2.1 uA with VOUT on the gate), and
* still tens of nanoamperes at ss_cold, so an open pin reads 0
XMPD0 TRIM0 MID VSS VSS sg13_lv_nmos w=0.15u l=10u ng=1
XMPD1 TRIM1 MID VSS VSS sg13_lv_nmos w=0.15u l=10u ng=1
XMPD2 TRIM2 MID VSS VSS sg13_lv_nmos w=0.15u l=10u ng=1
XMPD3 TRIM3 MID VSS VSS sg13_lv_nmos w=0.15u l=10u ng=1
XMPD4 TRIM4 MID VSS VSS sg13_lv_nmos w=0.15u l=10u ng=1
* inverters, minimum devices: they only hold static gates
XMA0P D0N TRIM0 VOUT VOUT sg13_lv_pmos w=0.3u l=0.13u ng=1
XMA0N D0N TRIM0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMB0P D0 D0N VOUT VOUT sg13_lv_pmos w=0.3u l=0.13u ng=1
XMB0N D0 D0N VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMA1P D1N TRIM1 VOUT VOUT sg13_lv_pmos w=0.3u l=0.13u ng=1
XMA1N D1N TRIM1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMB1P D1 D1N VOUT VOUT sg13_lv_pmos w=0.3u l=0.13u ng=1
XMB1N D1 D1N VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMA2P D2N TRIM2 VOUT VOUT sg13_lv_pmos w=0.3u l=0.13u ng=1
XMA2N D2N TRIM2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMB2P D2 D2N VOUT VOUT sg13_lv_pmos w=0.3u l=0.13u ng=1
XMB2N D2 D2N VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMA3P D3N TRIM3 VOUT VOUT sg13_lv_pmos w=0.3u l=0.13u ng=1
XMA3N D3N TRIM3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMB3P D3 D3N VOUT VOUT sg13_lv_pmos w=0.3u l=0.13u ng=1
XMB3N D3 D3N VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMA4P D4N TRIM4 VOUT VOUT sg13_lv_pmos w=0.3u l=0.13u ng=1
XMA4N D4N TRIM4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMB4P D4 D4N VOUT VOUT sg13_lv_pmos w=0.3u l=0.13u ng=1
XMB4N D4 D4N VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* switch tree: tap index k = {D4, D3N, D2N, D1N, D0N}. Each level picks the odd
* input on DnN and the even one on Dn; the last picks the upper half on D4.
* 4 um by 0.13 um: under 1 kohm at a 0.4 V tap with VOUT on the gate, so the
* tree and the amplifier's gate put their pole far above the loop's crossover
* (1 um cost 5 deg of phase margin at tt, 0.47 uF, 20 mA); no current but the
* gate's, and off-state leakage across a few millivolts only, since every
* tree node sits on a tap
* level 1, bit 0
XT1A0 L1_0 D0 TP0 VSS sg13_lv_nmos w=4u l=0.13u ng=1
XT1B0 L1_0 D0N TP1 VSS sg13_lv_nmos w=4u l=0.13u ng=1
XT1A1 L1_1 D0 TP2 VSS sg13_lv_nmos w=4u l=0.13u ng=1
XT1B1 L1_1 D0N TP3 VSS sg13_lv_nmos w=4u l=0.13u ng=1
XT1A2 L1_2 D0 TP4 VSS sg13_lv_nmos w=4u l=0.13u ng=1
XT1B2 L1_2 D0N TP5 VSS sg13_lv_nmos w=4u l=0.13u ng=1
XT1A3 L1_3 D0 TP6 VSS sg13_lv_nmos w=4u l=0.13u ng=1
XT1B3 L1_3 D0N TP7 VSS sg13_lv_nmos w=4u l=0.13u ng=1
XT1A4 L1_4 D0 TP8 VSS sg13_lv_nmos w=4u l=0.13u ng=1
XT1B4 L1_4 D0N TP9 VSS sg13_lv_nmos w=4u l=0.13u ng=1
XT1A5 L1_5 D0 TP10 VSS sg13_lv_nmos w=4u l=0.13u ng=1
XT1B5 L1_5 D0N TP11 VSS sg13_lv_nmos w=4u l=0.13u ng=1
XT1A6 L1_6 D0 TP12 VSS sg13_lv_nmos w=4u l=0.13u ng=1
XT1B6 L1_6 D0N TP13 VSS sg13_lv_nmos w=4u l=0.13u ng=1
XT1A7 L1_7 D0 TP14 VSS sg13_lv_nmos w=4u l=0.13u ng=1
XT1B7 L1_7 D0N TP15 VSS sg13_lv_nmos w=4u l=0.13u ng=1
XT1A8 L1_8 D0 TP16 VSS sg13_lv_nmos w=4u l=0.13u ng=1
XT1B8 L1_8 D0N TP17 VSS sg13_lv_nmos w=4u l=0.13u ng=1
XT1A9 L1_9 D0 TP18 VSS sg13_lv_nmos w=4u l=0.13u ng=1
XT1B9 L1_9 D0N TP19 VSS sg13_lv_nmos w=4u l=0.13u ng=1
XT1A10 L1_10 D0 TP20 VSS sg13_lv_nmos w=4u l=0.13u ng=1
XT1B10 L1_10 D0N TP21 VSS sg13_lv_nmos w=4u l=0.13u ng=1
XT1A11 L1_11 D0 TP22 VSS sg13_lv_nmos w=4u l=0.13u ng=1
XT1B11 L1_11 D0N TP23 VSS sg13_lv_nmos w=4u l=0.13u ng=1
XT1A12 L1_12 D0 TP24 VSS sg13_lv_nmos w=4u l=0.13u ng=1
XT1B12 L1_12 D0N TP25 VSS sg13_lv_nmos w=4u l=0.13u ng=1
XT1A13 L1_13 D0 TP26 VSS sg13_lv_nmos w=4u l=0.13u ng=1
XT1B13 L1_13 D0N TP27 VSS sg13_lv_nmos w=4u l=0.13u ng=1
XT1A14 L1_14 D0 TP28 VSS sg13_lv_nmos w=4u l=0.13u ng=1
XT1B14 L1_14 D0N TP29 VSS sg13_lv_nmos w=4u l=0.13u ng=1
XT1A15 L1_15 D0 TP30 VSS sg13_lv_nmos w=4u l=0.13u ng=1
XT1B15 L1_15 D0N TP31 VSS sg13_lv_nmos w=4u l=0.13u ng=1
* level 2, bit 1
XT2A0 L2_0 D1 L1_0 VSS sg13_lv_nmos w=4u l=0.13u ng=1
XT2B0 L2_0 D1N L1_1 VSS sg13_lv_nmos w=4u l=0.13u ng=1
XT2A1 L2_1 D1 L1_2 VSS sg13_lv_nmos w=4u l=0.13u ng=1
XT2B1 L2_1 D1N L1_3 VSS sg13_lv_nmos w=4u l=0.13u ng=1
XT2A2 L2_2 D1 L1_4 VSS sg13_lv_nmos w=4u l=0.13u ng=1
XT2B2 L2_2 D1N L1_5 VSS sg13_lv_nmos w=4u l=0.13u ng=1
XT2A3 L2_3 D1 L1_6 VSS sg13_lv_nmos w=4u l=0.13u ng=1
XT2B3 L2_3 D1N L1_7 VSS sg13_lv_nmos w=4u l=0.13u ng=1
XT2A4 L2_4 D1 L1_8 VSS sg13_lv_nmos w=4u l=0.13u ng=1
XT2B4 L2_4 D1N L1_9 VSS sg13_lv_nmos w=4u l=0.13u ng=1
XT2A5 L2_5 D1 L1_10 VSS sg13_lv_nmos w=4u l=0.13u ng=1
XT2B5 L2_5 D1N L1_11 VSS sg13_lv_nmos w=4u l=0.13u ng=1
XT2A6 L2_6 D1 L1_12 VSS sg13_lv_nmos w=4u l=0.13u ng=1
XT2B6 L2_6 D1N L1_13 VSS sg13_lv_nmos w=4u l=0.13u ng=1
XT2A7 L2_7 D1 L1_14 VSS sg13_lv_nmos w=4u l=0.13u ng=1
XT2B7 L2_7 D1N L1_15 VSS sg13_lv_nmos w=4u l=0.13u ng=1
* level 3, bit 2
XT3A0 L3_0 D2 L2_0 VSS sg13_lv_nmos w=4u l=0.13u ng=1
XT3B0 L3_0 D2N L2_1 VSS sg13_lv_nmos w=4u l=0.13u ng=1
XT3A1 L3_1 D2 L2_2 VSS sg13_lv_nmos w=4u l=0.13u ng=1
XT3B1 L3_1 D2N L2_3 VSS sg13_lv_nmos w=4u l=0.13u ng=1
XT3A2 L3_2 D2 L2_4 VSS sg13_lv_nmos w=4u l=0.13u ng=1
XT3B2 L3_2 D2N L2_5 VSS sg13_lv_nmos w=4u l=0.13u ng=1
XT3A3 L3_3 D2 L2_6 VSS sg13_lv_nmos w=4u l=0.13u ng=1
XT3B3 L3_3 D2N L2_7 VSS sg13_lv_nmos w=4u l=0.13u ng=1
* level 4, bit 3
XT4A0 L4_0 D3 L3_0 VSS sg13_lv_nmos w=4u l=0.13u ng=1
XT4B0 L4_0 D3N L3_1 VSS sg13_lv_nmos w=4u l=0.13u ng=1
XT4A1 L4_1 D3 L3_2 VSS sg13_lv_nmos w=4u l=0.13u ng=1
XT4B1 L4_1 D3N L3_3 VSS sg13_lv_nmos w=4u l=0.13u ng=1
* level 5, bit 4: the lower half on D4N, the upper on D4
XT5A0 VFB D4N L4_0 VSS sg13_lv_nmos w=4u l=0.13u ng=1
XT5B0 VFB D4 L4_1 VSS sg13_lv_nmos w=4u l=0.13u ng=1

.ends weldo_divider
