* weldo supply rejection
.include benches/fixture.spice
.include netlist/weldo.spice
vsup vsup 0 dc {vdd} ac 1
.param trim=0
.include benches/board.spice
xtrim trim0 trim1 trim2 trim3 trim4 vddd trims code={trim}
xc vout 0 cpart c=1u
iload vout 0 1m
.nodeset v(vout)=1.2 v(xdut.xcore.vg)=2.2 v(xdut.xcore.n2)=1.4 v(xdut.xcore.hold)=0.35
+ v(xdut.xcore.xilim.limit_out)=0 v(xdut.xcore.xilim.fast)=0 v(xdut.xcore.xilim.rs_tap)=0
.control
let r = vector(13)
op
let r[0] = 3*(v(xdut.vfb) - v(vref))
let r[1] = -i(vref)
let r[12] = v(vsup)
echo "vout_start_v = $&v(vout)"
ac lin 1 100k 100k
let r[2] = mag(v(vout)/v(vin))

* line sensitivity of the bias, 3.0 to 3.6 V, from the VREF pull-down, the one copy that reaches a pin
alter vsup dc = 3.0
op
let r[7] = -i(vref)
alter vsup dc = 3.3
op
let r[8] = -i(vref)
alter vsup dc = 3.6
op
let r[9] = -i(vref)
let vnominal = r[12]
alter vsup dc = $&vnominal

alter iload dc = 20m
op
let r[3] = 3*(v(xdut.vfb) - v(vref))
ac lin 1 100k 100k
let r[4] = mag(v(vout)/v(vin))
let r[5] = mag(v(xdut.xcore.n2)/v(vin))
let r[6] = mag(v(xdut.xcore.vg)/v(vin))
ac lin 1 1k 1k
let r[10] = mag(v(vout)/v(vin))
ac lin 1 1meg 1meg
let r[11] = mag(v(vout)/v(vin))

if (abs(r[0]) lt 0.03) and (abs(r[3]) lt 0.03) and (r[1] gt 50n)
  let p1 = -20*log10(r[2])
  let p20 = -20*log10(r[4])
  let an2 = r[5]
  let avg = r[6]
  let line = (r[9] - r[7])/0.6/r[8]*100
  let p1k = -20*log10(r[10])
  let p1meg = -20*log10(r[11])
  echo "psr_1ma_db = $&p1"
  echo "psr_20ma_db = $&p20"
  echo "alpha_n2 = $&an2"
  echo "alpha_vg = $&avg"
  echo "bias_line_pct_per_v = $&line"
  echo "psr_1khz_db = $&p1k"
  echo "psr_1mhz_db = $&p1meg"
end
.endc
.end
