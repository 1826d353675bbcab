* weldo load regulation
.include benches/fixture.spice
.include netlist/weldo.spice
vsup vsup 0 {vdd}
.include benches/board.spice
xc vout 0 cpart c=1u
iload vout 0 0
.nodeset v(vout)=1.2 v(xdut.xcore.vg)=2.2 v(xdut.xcore.n2)=1.4 v(xdut.xcore.hold)=0.35
+ v(xdut.xcore.xilim.limit_out)=0 v(xdut.xcore.xilim.fast)=0 v(xdut.xcore.xilim.rs_tap)=0
.control
let r = vector(4)
op
let r[0] = v(vout)
let r[1] = -i(vref)
echo "vout_start_v = $&v(vout)"
alter iload dc = 20m
op
let r[2] = v(vout)
let r[3] = 3*v(vref)
if (abs(r[0] - r[3]) lt 0.03) and (abs(r[2] - r[3]) lt 0.03) and (r[1] gt 50n)
  let delta = abs(r[2] - r[0])*1000
  echo "delta_mv = $&delta"
end
.endc
.end
