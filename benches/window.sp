* weldo_window block
.include netlist/weldo_window.spice
vsup vsup 0 {vdd}
rsup vsup vin 0.2
vddds vdds 0 {vddd}
rddd vdds vddd 1
vwlo wls 0 1.17
rwlo wls vwlo 1k
vwhi whs 0 1.23
rwhi whs vwhi 1k
vout vout 0 1.2
* the tester drives TEST_EN from VDDD, gain 0 stands for a low level
ete tes 0 vdds 0 1
rte tes test_en 100
vil ils 0 {vdd}
ril ils ilim_hv 100
* bias sink as weldo_bias draws it
vbb bb 0 3.3
ibias bb ibd 2u
xmbd ibd ibd 0 0 sg13_hv_nmos w=4u l=2u ng=1
xmbo ib_win ibd 0 0 sg13_hv_nmos w=4u l=2u ng=1
xwin vin vddd 0 vout vwlo vwhi ib_win test_en ilim_hv lo hi il weldo_window
clo lo 0 10f
chi hi 0 10f
cil il 0 10f
.control
* trip points, enabled
dc vout 1.14 1.26 0.2m
meas dc vtrip_lo when v(lo)=0.5 rise=1
meas dc vtrip_hi when v(hi)=0.5 fall=1
let offset_lo_mv = (vtrip_lo - 1.17)*1000
let offset_hi_mv = (vtrip_hi - 1.23)*1000
echo "trip_lo_offset_mv = $&offset_lo_mv"
echo "trip_hi_offset_mv = $&offset_hi_mv"

* enabled and limiting
op
let ilim_ok_limiting_v = v(il)
echo "ilim_ok_limiting_v = $&ilim_ok_limiting_v"

* disabled, VOUT in the window and limiting
alter ete gain = 0
op
let flags_disabled_max_v = max(max(v(lo), v(hi)), v(il))
let iin_disabled_na = -i(vsup)*1e9
echo "flags_disabled_max_v = $&flags_disabled_max_v"
echo "iin_disabled_na = $&iin_disabled_na"

* enabled with the bias lost
alter ete gain = 1
alter vil dc = 0
alter ibias dc = 0
op
let flags_bias_open_max_v = max(v(lo), v(hi))
echo "flags_bias_open_max_v = $&flags_bias_open_max_v"

* VDDD absent, TEST_EN held low only by the block
alter ibias dc = 2u
alter vddds dc = 0
alter ete gain = 0
op
let flags_vddd_absent_max_v = max(max(v(lo), v(hi)), v(il))
let iin_vddd_absent_na = -i(vsup)*1e9
echo "flags_vddd_absent_max_v = $&flags_vddd_absent_max_v"
echo "iin_vddd_absent_na = $&iin_vddd_absent_na"
.endc
.end
