* weldo quiescent current: the supply current at the regulating operating point, test block off
* a DC operating point, as in the load_regulation bench; a 2 ms start-up transient before it
* stopped with timestep too small where the loop takes over from the limit near 1.18 V
.include benches/fixture.spice
.include netlist/weldo.spice
vsup vsup 0 {vdd}
.include benches/board.spice
xc vout 0 cpart c=1u
.nodeset v(vout)=1.2 v(xdut.xcore.vg)=2.2 v(xdut.xcore.n2)=1.4 v(xdut.xcore.hold)=0.35
+ v(xdut.xcore.xilim.limit_out)=0 v(xdut.xcore.xilim.fast)=0 v(xdut.xcore.xilim.rs_tap)=0
.control
op
let vend = v(vout)
let vref0 = v(vref)
let iref0 = i(vref)
let isup = i(vsup)
echo "vout_start_v = $&vend"
if (abs(vend - 3*vref0) lt 0.03) and (-iref0 gt 50n)
  let iq = -isup*1e6
  echo "iq_ua = $&iq"
end
.endc
.end
