* weldo hard short
.include benches/fixture.spice
.include netlist/weldo.spice
.param cout=1u iload=20m
vsup vsup 0 {vdd}
.include benches/board.spice
xc vout 0 cpart c={cout}
iload vout 0 {iload}

* 10 mohm outside the IP, closed over 10 ns at 3 us
vctl ctl 0 pwl(0 0 3u 0 3.01u 1)
bshort vout sn i=v(vout,sn)*100*v(ctl)
vshort sn 0 0

.nodeset v(vout)=1.2 v(xdut.xcore.vg)=2.0 v(xdut.xcore.n2)=1.4 v(xdut.xcore.hold)=0.35
+ v(xdut.xcore.xilim.limit_out)=0 v(xdut.xcore.xilim.fast)=0 v(xdut.xcore.xilim.rs_tap)=0
.control
save v(vout) v(vref) i(vref) i(vsup)
* 10 ns caps the step (5 ns before): every figure of the twelve runs at the three corners came
* out within 0.01 mA and 1 ns of the 5 ns runs, and the truncation-error control sets the step
* at the short's edge (design notes, CI time mended)
tran 1n 15u 0 10n
meas tran vstart find v(vout) at=2.9u
meas tran vref0 find v(vref) at=2.9u
meas tran iref0 find i(vref) at=2.9u
echo "vout_start_v = $&vstart"
let guard = (abs(vstart - 3*vref0) lt 0.03) and (-iref0 gt 50n)
set guard = "$&guard"

* supply current averaged over 50 ns, from its running integral at 1 ns steps
linearize i(vsup)
let isup = -i(vsup)
let q = integ(isup)
let n = length(q)
let late = q[50,n-1]
let early = q[0,n-51]
let avg = (late - early)/50n
let tail = time[50,n-1]
let above = avg gt 60m
let after = tail gt 3u
let peak = vecmax(avg*after)*1000
let excess = mean(above*after)*length(above)*1e-3
if $guard
  echo "short_supply_peak_ma = $&peak"
  echo "short_excess_us = $&excess"
end
.endc
.end
