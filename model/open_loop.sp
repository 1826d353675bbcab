* weldo model: amplifier, coupling and noise with the loop open
.include benches/fixture.spice
.include netlist/weldo.spice
vsup vsup 0 dc {vdd} ac 0
rsup vsup vin 0.2
vref vrs 0 0.4
rref vrs vref 1k
xref vwlo vwhi vddd refs vddd={vddd}
xidle l0 l1 l2 l3 sh te idle
xcore vin 0 vout vref vddd vwlo vwhi l0 l1 l2 l3 sh te lo hi il vfb en weldo_core
xen en enable

* loop opened at the divider's top, as in the loop-gain bench
lbreak vout vdiv 1k
cbreak vdiv vac 1
vac vac 0 dc 0 ac 0
xdiv vdiv vfb 0 trim0 trim1 trim2 trim3 trim4 weldo_divider

* 1 F holds VOUT at ac ground, so that the amplifier and the coupling are seen without the pass device's output
cground vout 0 1
* holds HOLD at ac ground for the mirror's run only
chold xcore.hold 0 1e-18
iload vout 0 {iload}
.nodeset v(vout)=1.2 v(xcore.vg)=2.2 v(xcore.n2)=1.4 v(xcore.hold)=0.35
+ v(xcore.xilim.limit_out)=0 v(xcore.xilim.fast)=0 v(xcore.xilim.rs_tap)=0

.control
* KLU gives wrong .noise results
option sparse
set wr_singlescale
set wr_vecnames

op
let guard = abs(v(vout) - 3*v(vref)) lt 0.03 and -i(vref) gt 50n
let vin_op = v(vin)
let vout_op = v(vout)
let vg_op = v(xcore.vg)
let vfb_op = v(vfb)
let vref_op = v(vref)
if guard
  echo "vin_op = $&vin_op"
  echo "vout_op = $&vout_op"
  echo "vg_op = $&vg_op"
  echo "vfb_op = $&vfb_op"
  echo "vref_op = $&vref_op"
end

* amplifier from VFB to VG, and the divider's transfer to VFB
alter vac ac = 1
ac dec 20 10 10meg
let a = v(xcore.vg)/v(vfb)
let b = v(vfb)/v(vac)
let a_re = real(a)
let a_im = imag(a)
let b_re = real(b)
let b_im = imag(b)
wrdata amplifier.dat a_re a_im b_re b_im

* coupling from VIN with VFB and VOUT at ac ground
alter vac ac = 0
alter vsup ac = 1
ac dec 20 10 10meg
let avg = v(xcore.vg)/v(vin)
let an2 = v(xcore.n2)/v(vin)
let avg_re = real(avg)
let avg_im = imag(avg)
let an2_re = real(an2)
let an2_im = imag(an2)
wrdata coupling.dat avg_re avg_im an2_re an2_im

* noise referred to the divider's top, which stands where VOUT is
noise v(xcore.vg) vac dec 20 10 100k
setplot previous
wrdata noise.dat inoise_spectrum

* mirror against pair, D1 over VFB with HOLD at ac ground
* XRG joins D1 to HOLD, whose swing would otherwise move D1 too
alter chold c = 1
alter vsup ac = 0
alter vac ac = 1
ac dec 10 10 100
let d1 = v(xcore.xea.d1)/v(vfb)
let d1_re = real(d1)
let d1_im = imag(d1)
wrdata mirror.dat d1_re d1_im
.endc
.end
