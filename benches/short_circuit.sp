* weldo short circuit
.include benches/fixture.spice
.include netlist/weldo.spice
vsup vsup 0 {vdd}
.include benches/board.spice
xc vout 0 cpart c=1u
* the load steps off as the short closes, so the short carries the whole output current
iload vout 0 pwl(0 1m 5u 1m 5.1u 0)
* short outside the IP, a conductance ramped to 100 S over 100 ns
* an ideal switch that snaps shut stalls the time step at some mismatch samples
vctl ctl 0 pwl(0 0 5u 0 5.1u 1)
bshort vout sn i=v(vout,sn)*100*v(ctl)
vshort sn 0 0
.nodeset v(vout)=1.2 v(xdut.xcore.vg)=2.0 v(xdut.xcore.n2)=1.4 v(xdut.xcore.hold)=0.35
+ v(xdut.xcore.xilim.limit_out)=0 v(xdut.xcore.xilim.rs_tap)=0
.control
save v(vout) v(vref) i(vref) i(vshort)
tran 20n 60u
meas tran vstart find v(vout) at=4u
meas tran vref0 find v(vref) at=4u
meas tran iref0 find i(vref) at=4u
meas tran imean avg i(vshort) from=40u to=60u
meas tran ipp pp i(vshort) from=40u to=60u
echo "vout_start_v = $&vstart"
if (abs(vstart - 3*vref0) lt 0.03) and (-iref0 gt 50n)
  let ishort = imean*1000
  let ripple = 100*ipp/imean
  echo "ishort_ma = $&ishort"
  echo "ripple_pct = $&ripple"
end
.endc
.end
