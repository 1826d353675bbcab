* weldo_divider

.subckt weldo_divider VOUT VFB VSS

* three equal 40 kohm units, 2 um by 300 um each for 0.06 % sigma on the ratio
XRU1 VOUT MID VSS rppd w=2u l=300u b=0
XRU2 MID VFB VSS rppd w=2u l=300u b=0
XRL1 VFB VSS VSS rppd w=2u l=300u b=0

* end dummies, both ends on VSS
XRD1 VSS VSS VSS rppd w=2u l=300u b=0
XRD2 VSS VSS VSS rppd w=2u l=300u b=0

* feed-forward across the upper arm, twice the pair's gate load keeps VFB flat
XCFF VOUT VFB cap_cmim w=16u l=16u

.ends weldo_divider
