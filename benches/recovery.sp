* weldo recovery from the test short
.include benches/fixture.spice
.include netlist/weldo.spice
vsup vsup 0 {vdd}
rsup vsup vin 0.2
vref vrs 0 0.4
rref vrs vref 1k
xref vwlo vwhi vddd refs vddd={vddd}
xdut vin 0 vout vref vddd vwlo vwhi load0 load1 load2 load3 short te lo hi il trim0 trim1 trim2 trim3 trim4 en weldo
xen en enable
xc vout 0 cpart c=1u
rte te 0 100

* the sequencer's steps 4 to 6: 20 mA, then the short with every load off, then LOAD0 as the short is released
vhi hisrc 0 pwl(0 {vddd} 5u {vddd} 5.001u 0)
vsh shsrc 0 pwl(0 0 5u 0 5.001u {vddd} 25u {vddd} 25.001u 0)
vl0 l0src 0 pwl(0 {vddd} 5u {vddd} 5.001u 0 25u 0 25.001u {vddd})
rl0 l0src load0 100
rl1 hisrc load1 100
rl2 hisrc load2 100
rl3 hisrc load3 100
rsh shsrc short 100

.nodeset v(vout)=1.2 v(xdut.xcore.vg)=2.1 v(xdut.xcore.n2)=1.4 v(xdut.xcore.hold)=0.35
+ v(xdut.xcore.xilim.limit_out)=0 v(xdut.xcore.xilim.fast)=0 v(xdut.xcore.xilim.rs_tap)=0
.control
save v(vout) v(vref) i(vref) i(vsup) v(vddd) v(xdut.xcore.xload.gsh) v(xdut.xcore.isense)
tran 10n 80u
meas tran vstart find v(vout) at=4u
meas tran vref0 find v(vref) at=4u
meas tran iref0 find i(vref) at=4u
meas tran vend find v(vout) at=80u
echo "vout_start_v = $&vstart"

* closing of the short
meas tran vclose max v(vout) from=5u to=7u
meas tran vlogic find v(vddd) at=4u
let g10 = 0.1*vlogic
let g90 = 0.9*vlogic
meas tran tg10 when v(xdut.xcore.xload.gsh)=g10 rise=1
meas tran tg90 when v(xdut.xcore.xload.gsh)=g90 rise=1

* recovery ramp, from 2 us after the release until VOUT reaches 1.0 V
meas tran thigh when v(vout)=1.0 rise=1 td=25u
let isup = -i(vsup)
meas tran imean avg isup from=27u to=thigh
meas tran ipp pp isup from=27u to=thigh
meas tran sensepp pp v(xdut.xcore.isense) from=27u to=thigh

if (abs(vstart - 3*vref0) lt 0.03) and (abs(vend - 3*vref0) lt 0.03) and (-iref0 gt 50n)
  let ripple = 100*ipp/imean
  let ramp = imean*1000
  let sensemv = sensepp*1000
  let edge = (tg90 - tg10)*1e9
  echo "vout_close_peak_v = $&vclose"
  echo "short_gate_edge_ns = $&edge"
  echo "recovery_ripple_pct = $&ripple"
  echo "recovery_current_ma = $&ramp"
  echo "isense_pp_mv = $&sensemv"
end
.endc
.end
