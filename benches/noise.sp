* weldo output noise
.include benches/fixture.spice
.include netlist/weldo.spice
vsup vsup 0 dc {vdd} ac 1
.include benches/board.spice
xc vout 0 cpart c=1u
iload vout 0 1m
.nodeset v(vout)=1.2 v(xdut.xcore.vg)=2.2 v(xdut.xcore.n2)=1.4 v(xdut.xcore.hold)=0.35
+ v(xdut.xcore.xilim.limit_out)=0 v(xdut.xcore.xilim.fast)=0 v(xdut.xcore.xilim.rs_tap)=0
.control
* KLU gives wrong .noise results
option sparse

let r = vector(5)
op
let r[0] = v(vout) - 3*v(vref)
let r[1] = -i(vref)
echo "vout_start_v = $&v(vout)"
noise v(vout) vsup dec 20 10 100k 1
let r[2] = onoise_total
print all > noise_1ma.txt

alter iload dc = 20m
op
let r[3] = v(vout) - 3*v(vref)
noise v(vout) vsup dec 20 10 100k 1
let r[4] = onoise_total
print all > noise_20ma.txt

if (abs(r[0]) lt 0.03) and (abs(r[3]) lt 0.03) and (r[1] gt 50n)
  let n1 = r[2]*1e6
  let n20 = r[4]*1e6
  echo "noise_1ma_uv = $&n1"
  echo "noise_20ma_uv = $&n20"
end
.endc
.end
