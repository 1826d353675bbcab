* weldo function
.include benches/fixture.spice
.include netlist/weldo.spice
vsup vsup 0 dc {vdd} sin({vdd} 0.1 100k)
.include benches/board.spice
xc vout 0 cpart c=1u
* cpu load, 2 to 18 mA at 1 MHz with 20 ns edges
iload vout 0 pulse(2m 18m 5u 20n 20n 480n 1u)
.nodeset v(vout)=1.2 v(xdut.xcore.vg)=2.1 v(xdut.xcore.n2)=1.4 v(xdut.xcore.hold)=0.35
+ v(xdut.xcore.xilim.limit_out)=0 v(xdut.xcore.xilim.fast)=0 v(xdut.xcore.xilim.rs_tap)=0
.control
save v(vout) v(vref) i(vref)
tran 10n 35u
meas tran vstart find v(vout) at=4u
meas tran vref0 find v(vref) at=4u
meas tran iref0 find i(vref) at=4u
meas tran vhi max v(vout) from=5u to=35u
meas tran vlo min v(vout) from=5u to=35u
echo "vout_start_v = $&vstart"
if (abs(vstart - 3*vref0) lt 0.03) and (-iref0 gt 50n)
  let dev = 1000*max(abs(vhi - 3*vref0), abs(vlo - 3*vref0))
  echo "vout_dev_mv = $&dev"
end
.endc
.end
