* weldo quiescent current
.include benches/fixture.spice
.include netlist/weldo.spice
vsup vsup 0 pwl(0 0 10u {vdd})
.include benches/board.spice
xc vout 0 cpart c=1u
.control
save v(vout) v(vref) i(vref) i(vsup)
* 1 us only caps the step, the truncation-error control sets it on the ramp
tran 1u 2.01m
meas tran vend find v(vout) at=2.0m
meas tran vref0 find v(vref) at=2.0m
meas tran iref0 find i(vref) at=2.0m
meas tran isup avg i(vsup) from=1.99m to=2.01m
echo "vout_start_v = $&vend"
if (abs(vend - 3*vref0) lt 0.03) and (-iref0 gt 50n)
  let iq = -isup*1e6
  echo "iq_ua = $&iq"
end
.endc
.end
