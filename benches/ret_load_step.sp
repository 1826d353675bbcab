* weldo_ret load step, 10 uA to 1 mA in 1 us and back
.include netlist/weldo_ret.spice
.param cret=1n
vsup vsup 0 {vdd}
.include benches/ret_board.spice
cret vret 0 {cret}
iload vret 0 pwl(0 10u 100u 10u 101u 1m 200u 1m 201u 10u)
.nodeset v(vret)=1.2 v(xdut.vg)=1.95
.control
save v(vret) v(vref) i(vref)
tran 10n 300u
meas tran vstart find v(vret) at=99u
meas tran vref0 find v(vref) at=99u
meas tran iref0 find i(vref) at=99u
meas tran vlow min v(vret) from=100u to=200u
meas tran vloaded find v(vret) at=199u
meas tran vhigh max v(vret) from=200u to=300u
echo "vret_start_v = $&vstart"
if (abs(vstart - 3*vref0) lt 0.03) and (abs(vloaded - 3*vref0) lt 0.03) and (-iref0 gt 1n)
  let under = (vstart - vlow)*1000
  let over = (vhigh - vloaded)*1000
  echo "undershoot_mv = $&under"
  echo "overshoot_mv = $&over"
end
.endc
.end
