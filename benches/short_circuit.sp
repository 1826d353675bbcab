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
* The ramp's inner corners are breakpoints, which keep the step below about 5 ns through the
* onset under the 100 ns cap. Without them one mismatch draw at ss_cold failed its first step
* after 5 us, and no shorter retry converged down to 1e-18 s.
vctl ctl 0 pwl(0 0 5u 0 5.02u 0.2 5.04u 0.4 5.06u 0.6 5.08u 0.8 5.1u 1)
bshort vout sn i=v(vout,sn)*100*v(ctl)
vshort sn 0 0

* for the fast path's threshold, VOUT held at 0.1 V through 10 mohm and VG driven through 1 ohm once
* the transient is done. With VOUT at 0 V the unpowered first stage sent one sample's first point
* to the transient fallback, and 0.1 V moves the threshold by about 0.1 %.
rhold vout hold 1e12
vhold hold 0 0.1
rforce force xdut.xcore.vg 1e12
vforce force 0 0.9
.nodeset v(vout)=1.2 v(xdut.xcore.vg)=2.0 v(xdut.xcore.n2)=1.4 v(xdut.xcore.hold)=0.35
+ v(xdut.xcore.xilim.limit_out)=0 v(xdut.xcore.xilim.fast)=0 v(xdut.xcore.xilim.rs_tap)=0
.control
save v(vout) v(vref) i(vref) i(vshort) i(vhold) v(xdut.xcore.xilim.fast)
* 100 ns caps the step in the quiet spans; the truncation-error control follows every edge and
* any ringing of the limit loop (a limit capacitor of 0.05 to 0.73 pF at ss_cold rings at 74 to
* 85 % ripple, the same with this cap as with 20 ns; design notes, Short-circuit step cap)
tran 20n 60u 0 100n
meas tran vstart find v(vout) at=4u
meas tran vref0 find v(vref) at=4u
meas tran iref0 find i(vref) at=4u
meas tran imean avg i(vshort) from=40u to=60u
meas tran ipp pp i(vshort) from=40u to=60u
echo "vout_start_v = $&vstart"
let guard = (abs(vstart - 3*vref0) lt 0.03) and (-iref0 gt 50n)
set guard = "$&guard"
if $guard
  let ishort = imean*1000
  let ripple = 100*ipp/imean
  echo "ishort_ma = $&ishort"
  echo "ripple_pct = $&ripple"
end

set settled = "$&imean"

* fast path threshold, where FAST rises through 0.6 V as VG is stepped up
alter @iload[pwl] = [ 0 0 1 0 ]
alter rhold 10m
alter rforce 1
dc vforce 0.8 1.4 1m
meas dc itrip find i(vhold) when v(xdut.xcore.xilim.fast)=0.6 rise=1
if $guard
  let ratio = itrip/$settled
  echo "fast_threshold_ratio = $&ratio"
end
.endc
.end
