* weldo_ret loop gain
.include netlist/weldo_ret.spice
.param cret=1n iload=0
vsup vsup 0 {vdd}
rsup vsup vin 0.2
vref vrs 0 0.4
rref vrs vref 1k
* weldo_ret's blocks, with the loop opened where the divider and the twins sense VRET
xbias vin 0 vref ib_ea ib_up ib_dn ib_ub ib_start weldo_ret_bias
xea vin vret 0 vref vfb ib_ea ib_start vg weldo_ret_ea
xboost vin vsense 0 vg ib_up ib_dn ib_ub weldo_ret_boost
xpass vin vg vret 0 weldo_ret_pass
xdiv vsense vfb 0 weldo_ret_divider
lbreak vret vsense 1k
cbreak vsense vac 1
vac vac 0 dc 0 ac 1
cret vret 0 {cret}
iload vret 0 {iload}
.nodeset v(vret)=1.2 v(vg)=1.95
.control
let r = vector(2)
op
let r[0] = v(vret) - 3*v(vref)
let r[1] = -i(vref)
echo "vret_start_v = $&v(vret)"
ac dec 40 10 1g
let t = -v(vret)/v(vsense)
let tdb = db(t)
let tph = 180*cph(t)/pi
meas ac fc when tdb=0 fall=1
meas ac phc find tph when tdb=0 fall=1
meas ac t0 find tdb at=10
if (abs(r[0]) lt 0.03) and (r[1] gt 1n)
  let pm = 180 + phc
  echo "pm_deg = $&pm"
  echo "crossover_hz = $&fc"
  echo "dc_loop_gain_db = $&t0"
end
.endc
.end
