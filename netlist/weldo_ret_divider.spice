* weldo_ret_divider

.subckt weldo_ret_divider VRET VFB VSS

* three 267 kohm units of rhigh, 1.5 uA, which is also the follower's least current
XR1 VRET A VSS rhigh w=1u l=196u b=0
XR2 A VFB VSS rhigh w=1u l=196u b=0
XR3 VFB VSS VSS rhigh w=1u l=196u b=0

.ends weldo_ret_divider
