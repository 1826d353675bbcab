* weldo 2 ns load edge
.include benches/fixture.spice
.include netlist/weldo.spice
.param cout=1u istart=0.1m
vsup vsup 0 {vdd}
.include benches/board.spice
xc vout 0 cpart c={cout}

* istart to 20 mA in 2 ns at 2 us
* the breakpoint 10 ps ahead of the edge makes it start on a 1 ps step; from the 10 ns step of the
* settled start, the edge read the part's ESL ringing with VOUT's few pF about 0.4 mV low
iload vout 0 pwl(0 {istart} 1.99999u {istart} 2u {istart} 2.002u 20m)

.nodeset v(vout)=1.2 v(xdut.xcore.vg)=2.0 v(xdut.xcore.n2)=1.3 v(xdut.xcore.hold)=0.35
+ v(xdut.xcore.xilim.limit_out)=0 v(xdut.xcore.xilim.fast)=0 v(xdut.xcore.xilim.rs_tap)=0
.control
save v(vout) v(vref) i(vref) v(xdut.xcore.xilim.fast)
tran 1n 5u 0 10n
meas tran vstart find v(vout) at=1.9u
meas tran vdrift pp v(vout) from=1u to=1.99u
meas tran vref0 find v(vref) at=1.9u
meas tran iref0 find i(vref) at=1.9u
meas tran vlow min v(vout) from=2u to=5u
meas tran fpeak max v(xdut.xcore.xilim.fast) from=2u to=5u
echo "vout_start_v = $&vstart"

* a start still moving by more than 0.5 mV gives no figure, because an operating point that
* failed into a transient one leaves VOUT settling into the edge
if (abs(vstart - 3*vref0) lt 0.03) and (-iref0 gt 50n) and (vdrift lt 0.5m)
  let under = (vstart - vlow)*1000
  echo "undershoot_mv = $&under"
  echo "fast_peak_v = $&fpeak"
end
.endc
.end
