* weldo supply rejection sweep
.include benches/fixture.spice
.include netlist/weldo.spice
.param iload=20m cout=1u
vsup vsup 0 dc {vdd} ac 1
.include benches/board.spice
xc vout 0 cpart c={cout}
iload vout 0 {iload}
.nodeset v(vout)=1.2 v(xdut.xcore.vg)=2.2 v(xdut.xcore.n2)=1.4 v(xdut.xcore.hold)=0.35
+ v(xdut.xcore.xilim.limit_out)=0 v(xdut.xcore.xilim.fast)=0 v(xdut.xcore.xilim.rs_tap)=0
.control
* made before the first analysis, so they stay in the constant plot that every analysis can read
compose frequencies values 10 20 50 100 200 500 1e3 2e3 5e3 1e4 2e4 5e4 1e5 2e5 5e5 1e6 2e6 5e6 1e7
let k = 0
let r = vector(2)

op
let r[0] = v(vout) - 3*v(vref)
let r[1] = -i(vref)
echo "vout_start_v = $&v(vout)"

if (abs(r[0]) lt 0.03) and (r[1] gt 50n)
  * one AC point each, so no value is interpolated or left over from an earlier point
  foreach label 10hz 20hz 50hz 100hz 200hz 500hz 1khz 2khz 5khz 10khz 20khz 50khz 100khz 200khz 500khz 1mhz 2mhz 5mhz 10mhz
    let f = frequencies[k]
    ac lin 1 $&f $&f
    let psr = -20*log10(mag(v(vout)/v(vin)))
    echo "psr_{$label}_db = $&psr"
    let k = k + 1
  end

  * the whole curve, its lowest point, and the ripple at VG from 1 to 10 MHz
  ac dec 100 10 10meg
  let hz = real(frequency)
  let psr_db = -20*log10(mag(v(vout)/v(vin)))
  let alpha_vg = mag(v(xdut.xcore.vg)/v(vin))
  let lowest = vecmin(psr_db)
  let lowest_hz = vecmax(hz*(psr_db le lowest))
  * 999k, because the grid's 1 MHz point may fall a hair below 1meg
  let alpha_max = vecmax(alpha_vg*(hz ge 999k))
  echo "psr_lowest_db = $&lowest"
  echo "psr_lowest_hz = $&lowest_hz"
  echo "alpha_vg_max = $&alpha_max"
  set wr_singlescale
  set wr_vecnames
  wrdata psr_curve.dat psr_db alpha_vg
end
.endc
.end
