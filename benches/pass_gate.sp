* weldo pass device gate voltage
.include netlist/weldo_pass.spice
xpass vin vg vout 0 vin weldo_pass
vin vin 0 {vdd}
vout vout 0 1.2
vg vg 0 2.5
.control
dc vg 1.5 3.6 5m
let id = -i(vin)
meas dc vg_25ua find v(vg) when id=25u
meas dc vg_1ma find v(vg) when id=1m
meas dc vg_20ma find v(vg) when id=20m
meas dc vg_40ma find v(vg) when id=40m
meas dc vin_v find v(vin) at=2.5
let headroom = vin_v - vg_20ma
echo "headroom_20ma_v = $&headroom"
.endc
.end
