* weldo pass to sense current ratio
.include netlist/weldo_pass.spice
xpass vin vg vout 0 isense weldo_pass
vin vin 0 {vdd}
vsense isense 0 {vdd}
vout vout 0 0
vg vg 0 1.5
.control
dc vg 0.5 2.7 2m
let ipass = -i(vin)
let isense = -i(vsense)
let ipass_max = vecmax(ipass)
let ipass_max_ma = 1000*ipass_max
echo "ipass_max_ma = $&ipass_max_ma"
* a dead operating point never reaches 40 mA, so it prints no ratio
if ipass_max gt 40m
  meas dc vg_40ma find v(vg) when ipass=40m
  meas dc isense_40ma find isense when ipass=40m
  let err = 100*(40m/(150*isense_40ma) - 1)
  echo "vg_40ma_v = $&vg_40ma"
  echo "ratio_error_pct = $&err"
end
.endc
.end
