* weldo start-up
.include benches/fixture.spice
.include netlist/weldo.spice
.param cout=1u rref=1k rload=1g trim=0 vref_scale=1 tend=1.01m
vsup vsup 0 pwl(0 0 10u {vdd})
rsup vsup vin 0.2
* pad and package on VIN; without them the bias kick's onset near 1 V, or VOUT's rise, stopped some runs with timestep too small
cvin vin 0 10p
* vref_scale sets VREF so that VOUT targets 1.20 V at a trimmed code
vref vrs 0 {0.4*vref_scale}
vscale scale 0 {vref_scale}
vtend tend 0 {tend}
rref vrs vref {rref}
xref vwlo vwhi vddd refs vddd={vddd}
xidle l0 l1 l2 l3 sh te idle
xtrim trim0 trim1 trim2 trim3 trim4 vddd trims code={trim}
xdut vin 0 vout vref vddd vwlo vwhi l0 l1 l2 l3 sh te lo hi il trim0 trim1 trim2 trim3 trim4 en weldo
xen en enable
xc vout 0 cpart c={cout}
rload vout 0 {rload}
.control
* the run's length from tend, read at VIN = 0
op
let stop = v(tend)
set stop = "$&stop"
save v(vout) v(vref) i(vref) v(scale)
tran 0.1u $stop
meas tran vpeak max v(vout)
meas tran vend find v(vout) at=$stop
meas tran vref0 find v(vref) at=$stop
meas tran iref0 find i(vref) at=$stop
meas tran scale0 find v(scale) at=$stop
let target = 3*vref0/scale0
let ib = -i(vref)
let ib90 = -0.9*iref0
meas tran tbias when ib=ib90 cross=1
meas tran trise when v(vout)=1.17 rise=1
echo "vout_start_v = $&vend"
if (abs(vend - target) lt 0.03) and (-iref0 gt 50n)
  let err = abs(vend - target)*1000
  let tb = tbias*1e6
  let tr = trise*1e6
  echo "vout_peak_v = $&vpeak"
  echo "settle_error_mv = $&err"
  echo "bias_settle_us = $&tb"
  echo "startup_time_us = $&tr"
end
.endc
.end
