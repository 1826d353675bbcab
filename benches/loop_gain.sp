* weldo loop gain
.include benches/fixture.spice
.include netlist/weldo.spice
.param cout=1u iload=20m trim=0
vsup vsup 0 {vdd}
rsup vsup vin 0.2
vref vrs 0 0.4
rref vrs vref 1k
xref vwlo vwhi vddd refs vddd={vddd}
xidle l0 l1 l2 l3 sh te idle
xtrim trim0 trim1 trim2 trim3 trim4 vddd trims code={trim}
xcore vin 0 vout vref vddd vwlo vwhi l0 l1 l2 l3 sh te lo hi il vfb en weldo_core
xen en enable
* loop opened at the divider's input, where VOUT is milliohms and the divider 120 kohm
lbreak vout vdiv 1k
cbreak vdiv vac 1
vac vac 0 dc 0 ac 1
xdiv vdiv vfb 0 trim0 trim1 trim2 trim3 trim4 weldo_divider
xc vout 0 cpart c={cout}
iload vout 0 {iload}
.nodeset v(vout)=1.2 v(xcore.vg)=2.1 v(xcore.n2)=1.4 v(xcore.hold)=0.35
+ v(xcore.xilim.limit_out)=0 v(xcore.xilim.fast)=0 v(xcore.xilim.rs_tap)=0
.control
let r = vector(2)
op
let r[0] = 3*(v(vfb) - v(vref))
let r[1] = -i(vref)
echo "vout_start_v = $&v(vout)"
ac dec 50 10 500meg
let t = -v(vout)/v(vdiv)
let tdb = db(t)
let tph = 180*cph(t)/pi
meas ac fc when tdb=0 fall=1
meas ac phc find tph when tdb=0 fall=1
meas ac t0 find tdb at=10

* internal poles, where each stage falls 3 dB below its gain at 10 Hz
let g_n1 = db(v(xcore.hold)/v(vfb))
let g_n2 = db(v(xcore.n2)/v(xcore.hold))
let g_vg = db(v(xcore.vg)/v(xcore.n2))
meas ac a_n1 find g_n1 at=10
meas ac a_n2 find g_n2 at=10
meas ac a_vg find g_vg at=10
let l_n1 = a_n1 - 3
let l_n2 = a_n2 - 3
let l_vg = a_vg - 3
meas ac pole_n1_hz when g_n1=l_n1 fall=1
meas ac pole_n2_hz when g_n2=l_n2 fall=1
meas ac pole_vg_hz when g_vg=l_vg fall=1
if (abs(r[0]) lt 0.03) and (r[1] gt 50n)
  let pm = 180 + phc
  echo "pm_deg = $&pm"
  echo "crossover_hz = $&fc"
  echo "dc_loop_gain_db = $&t0"
end
.endc
.end
