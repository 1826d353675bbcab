* retention domain while weldo is enabled, stepped, shorted and disabled
.include benches/fixture.spice
.include netlist/weldo.spice
.include netlist/weldo_ret.spice
.param cout=1u cret=100p trim=0 vref_scale=1
.include benches/en_board.spice
rload vout 0 12k

* enabled at 200 us, once weldo_ret has settled (about 200 us at ss_cold), 0.1 to 20 mA at 300 us
* and back at 330 us, 10 mohm short from 360 to 390 us, disabled at 480 us
venctl enctl 0 pwl(0 0 200u 0 200.002u 1 480u 1 480.002u 0)
istep vout 0 pwl(0 0 300u 0 300.1u 19.9m 330u 19.9m 330.1u 0)
vctl ctl 0 pwl(0 0 360u 0 360.01u 1 390u 1 390.01u 0)
bshort vout sn i=v(vout,sn)*100*v(ctl)
vshort sn 0 0

.control
save v(vout) v(vref) i(vref) v(scale) v(vret) v(xdut.xcore.vg)
* a 1 us cap stalled at the EN start (node vin, 27 us at tt); 100 ns holds it as in the EN start bench
tran 10n 520u 0 100n
meas tran vret0 find v(vret) at=199u
meas tran vref0 find v(vref) at=199u
meas tran voff find v(vout) at=199u
meas tran von find v(vout) at=295u
meas tran vback find v(vout) at=475u
meas tran vgdown find v(xdut.xcore.vg) at=520u
meas tran vretmax max v(vret) from=200u to=520u
meas tran vretmin min v(vret) from=200u to=520u
echo "vret_start_v = $&vret0"
echo "vout_on_v = $&von"
echo "vout_recovered_v = $&vback"
echo "vg_disabled_v = $&vgdown"

* VRET's move in each event, and the largest of them
meas tran enable_hi max v(vret) from=200u to=300u
meas tran enable_lo min v(vret) from=200u to=300u
meas tran step_hi max v(vret) from=300u to=360u
meas tran step_lo min v(vret) from=300u to=360u
meas tran short_hi max v(vret) from=360u to=480u
meas tran short_lo min v(vret) from=360u to=480u
meas tran disable_hi max v(vret) from=480u to=520u
meas tran disable_lo min v(vret) from=480u to=520u
let enable_mv = max(enable_hi - vret0, vret0 - enable_lo)*1000
let step_mv = max(step_hi - vret0, vret0 - step_lo)*1000
let short_mv = max(short_hi - vret0, vret0 - short_lo)*1000
let disable_mv = max(disable_hi - vret0, vret0 - disable_lo)*1000
let disturb = max(vretmax - vret0, vret0 - vretmin)*1000
echo "ret_enable_mv = $&enable_mv"
echo "ret_step_mv = $&step_mv"
echo "ret_short_mv = $&short_mv"
echo "ret_disable_mv = $&disable_mv"

* weldo off, then regulating before the step and after the short, then its gate held low again
let target = 3*vref0
if (voff lt 0.1) and (abs(vret0 - target) lt 0.03) and (abs(von - target) lt 0.03) and (abs(vback - target) lt 0.03) and (vgdown lt 0.1)
  echo "ret_disturb_mv = $&disturb"
end
.endc
.end
