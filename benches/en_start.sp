* weldo EN start beside the retention regulator
.include benches/fixture.spice
.include netlist/weldo.spice
.include netlist/weldo_ret.spice
.param cout=1u cret=100p trim=0 vref_scale=1
.include benches/en_board.spice
rload vout 0 12k

* EN rises in 2 ns at 200 us, once weldo_ret has settled (about 200 us at ss_cold), into a discharged COUT
venctl enctl 0 pwl(0 0 200u 0 200.002u 1)
.control
save v(vout) v(vref) i(vref) v(scale) v(vret) i(vmain) v(en)
* a 100 ns cap gave the same figures as 10 ns at tt (inrush peak 51.98 against 51.96 mA) in a
* quarter of the time; a 1 us cap stalled 10 us into the start (timestep too small at node vin)
tran 1n 330u 0 100n
meas tran voff find v(vout) at=199u
meas tran vret0 find v(vret) at=199u
meas tran isink0 find i(vref) at=199u
meas tran ioff avg i(vmain) from=190u to=200u
meas tran vpeak max v(vout) from=200u to=330u
meas tran vend find v(vout) at=330u
meas tran vref0 find v(vref) at=330u
meas tran iref0 find i(vref) at=330u
meas tran scale0 find v(scale) at=330u
echo "vout_start_v = $&voff"
echo "vret_start_v = $&vret0"
let target = 3*vref0/scale0
let offua = ioff*1e6
echo "en_off_ua = $&offua"

* off, bias down, the retention regulator up, and at the end the bias up and VOUT regulating
let weldo_sink = isink0 - iref0
let guard = (voff lt 0.1) and (abs(vret0 - 3*vref0) lt 0.03) and (abs(vend - target) lt 0.03) and (weldo_sink gt 50n)
let err = abs(vend - target)*1000
set guard = "$&guard"
set err = "$&err"
set vpeak = "$&vpeak"

* weldo's supply current averaged over 50 ns, from its running integral at 1 ns steps
linearize i(vmain)
let isup = i(vmain)
let q = integ(isup)
let n = length(q)
let late = q[50,n-1]
let early = q[0,n-51]
let avg = (late - early)/50n
let tail = time[50,n-1]
let after = tail gt 200u
let above = (avg gt 60m)*after
let peak = vecmax(avg*after)*1000
let excess = mean(above)*length(above)*1e-3

* linearize made a new plot, so the guard and figures from the first come through variables
if $guard
  echo "inrush_peak_ma = $&peak"
  echo "inrush_excess_us = $&excess"
  echo "vout_peak_v = $vpeak"
  echo "settle_error_mv = $err"
end
.endc
.end
