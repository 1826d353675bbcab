* weldo_ret

.subckt weldo_ret VIN VSS VRET VREF
xbias VIN VSS VREF IB_EA IB_UP IB_DN IB_UB IB_START weldo_ret_bias
xea VIN VRET VSS VREF VFB IB_EA IB_START VG weldo_ret_ea
xboost VIN VRET VSS VG IB_UP IB_DN IB_UB weldo_ret_boost
xpass VIN VG VRET VSS weldo_ret_pass
xdiv VRET VFB VSS weldo_ret_divider
.ends weldo_ret
