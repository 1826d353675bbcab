* weldo_ret start-up from the 10 us VIN ramp, no load, and its quiescent current
.include netlist/weldo_ret.spice
.param cret=1n
vsup vsup 0 pwl(0 0 10u {vdd})
.include benches/ret_board.spice
* pad and package on VIN
cvin vin 0 10p
cret vret 0 {cret}
.control
save v(vret) v(vref) i(vref) i(vsup)
tran 20n 400u
meas tran vpeak max v(vret)
meas tran vref0 find v(vref) at=400u
meas tran iref0 find i(vref) at=400u
meas tran vend find v(vret) at=400u
meas tran late_hi max v(vret) from=100u to=400u
meas tran late_lo min v(vret) from=100u to=400u
meas tran isup avg i(vsup) from=300u to=400u
echo "vret_start_v = $&vend"
* settled: within 30 mV of 3 VREF from 100 us on
if (abs(late_hi - 3*vref0) lt 0.03) and (abs(late_lo - 3*vref0) lt 0.03) and (-iref0 gt 1n)
  let iq = -isup*1e6
  echo "vret_peak_v = $&vpeak"
  echo "iq_ua = $&iq"
end
.endc
.end
