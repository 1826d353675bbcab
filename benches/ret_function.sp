* weldo_ret function: the retention domain's load toggling between 10 uA and 1 mA
.include netlist/weldo_ret.spice
vsup vsup 0 dc {vdd} sin({vdd} 0.1 100k)
.include benches/ret_board.spice
cret vret 0 470p
* wake-ups of 1 mA for 20 us every 50 us, 1 us edges
iload vret 0 pulse(10u 1m 100u 1u 1u 20u 50u)
.nodeset v(vret)=1.2 v(xdut.vg)=1.95
.control
save v(vret) v(vref) i(vref)
tran 10n 400u
meas tran vstart find v(vret) at=99u
meas tran vref0 find v(vref) at=99u
meas tran iref0 find i(vref) at=99u
meas tran vhi max v(vret) from=100u to=400u
meas tran vlo min v(vret) from=100u to=400u
echo "vret_start_v = $&vstart"
if (abs(vstart - 3*vref0) lt 0.03) and (-iref0 gt 1n)
  let dev = 1000*max(abs(vhi - 3*vref0), abs(vlo - 3*vref0))
  echo "vret_dev_mv = $&dev"
end
.endc
.end
