* weldo load step
.include benches/fixture.spice
.include netlist/weldo.spice
vsup vsup 0 {vdd}
.include benches/board.spice
xc vout 0 cpart c=1u
iload vout 0 pwl(0 0.1m 5u 0.1m 6u 20m)
.nodeset v(vout)=1.2 v(xdut.xcore.vg)=2.0 v(xdut.xcore.n2)=1.3 v(xdut.xcore.hold)=0.35
+ v(xdut.xcore.xilim.limit_out)=0 v(xdut.xcore.xilim.fast)=0 v(xdut.xcore.xilim.rs_tap)=0
.control
save v(vout) v(vref) i(vref)
tran 20n 40u
meas tran vstart find v(vout) at=4u
meas tran vref0 find v(vref) at=4u
meas tran iref0 find i(vref) at=4u
meas tran vlow min v(vout) from=5u to=40u
echo "vout_start_v = $&vstart"
if (abs(vstart - 3*vref0) lt 0.03) and (-iref0 gt 50n)
  let under = (vstart - vlow)*1000
  echo "undershoot_mv = $&under"
end
.endc
.end
