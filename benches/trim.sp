* weldo trim search
.include benches/fixture.spice
.include netlist/weldo.spice
vsup vbase 0 3.3
rsup vsup vin 0.2
vref vrs 0 0.4
rref vrs vref 1k
xref vwlo vwhi vddd refs vddd={vddd}
xidle l0 l1 l2 l3 sh te idle
vcode code 0 0
xtrim trim0 trim1 trim2 trim3 trim4 vddd code trim_sweep
xdut vin 0 vout vref vddd vwlo vwhi l0 l1 l2 l3 sh te lo hi il trim0 trim1 trim2 trim3 trim4 en weldo
xen en enable
xc vout 0 cpart c=1u
iload vout 0 10m

* supply and load steered by the voltage on COND, so that one DC sweep from 0 to 3 walks
* from 3.0 V and no load to 20 mA, then to 3.6 V, then back to no load, each leg continuous
vcond cond 0 0
.func leg(x) {min(max(x, 0), 1)}
bline vsup vbase V = 0.6*leg(V(cond) - 1)
bload vout 0 I = 0.02*(leg(V(cond)) - leg(V(cond) - 2))
.nodeset v(vout)=1.2 v(xdut.xcore.vg)=2.2 v(xdut.xcore.n2)=1.4

* at tt no operating point converged in its 100 plain Newton iterations from the nodesets, so
* every one goes straight to gmin stepping
.option noopiter

.control
* the search keeps its vectors in the const plot, because every op opens a new current plot
setplot const
option temp=27
let step = 2400
let best = 0
let best_err = 1e6
let volts = vector(32)*0
let seen = vector(32)*0

* every code, or a walk from the code that the nominal step predicts; the error is taken
* against three times VREF at the pin, as in the accuracy bench, and lines carry VOUT and
* 3 VREF in uV from 1.2 V to keep their digits
let c = 0
if $?sweep_all
  let c = -16
end
let walking = 1
while walking
  if seen[c + 16] eq 0
    alter vcode dc = c
    op
    let vo = (v(vout) - 1.2)*1e6
    let vr = (3*v(vref) - 1.2)*1e6
    set opplot = $curplot
    setplot const
    let vo = {$opplot}.vo
    let vr = {$opplot}.vr
    echo "code $&c $&vo $&vr"
    let volts[c + 16] = vo - vr
    let seen[c + 16] = 1
  end
  if $?sweep_all
    if abs(volts[c + 16]) lt abs(best_err)
      let best = c
      let best_err = volts[c + 16]
    end
    let c = c + 1
    if c gt 15
      let walking = 0
    end
  else
    if abs(volts[c + 16]) le abs(best_err)
      let best = c
      let best_err = volts[c + 16]
      let c = best + floor(0.5 - best_err/step)
      let c = (c gt 15)*15 + (c lt -16)*(-16) + (c le 15)*(c ge -16)*c
      if seen[c + 16] ne 0
        let c = best - (best_err gt 0) + (best_err lt 0)
        let c = (c gt 15)*15 + (c lt -16)*(-16) + (c le 15)*(c ge -16)*c
      end
      if (c eq best) or (seen[c + 16] ne 0)
        let walking = 0
      end
    else
      let walking = 0
    end
  end
end
echo "chosen $&best"

* the chosen code at -40, 27 and 105 C, the corners of supply and load at COND = 0, 1, 2 and 3
* in steps of 0.04 (0.8 mA or 24 mV), because wider steps sent some points back to gmin
* stepping
alter vcode dc = best
alter vsup dc = 3.0
alter iload dc = 0
foreach t -40 27 105
  option temp = $t
  dc vcond 0 3 0.04
  foreach n 0 25 50 75
    let vs = v(vsup)[$n]
    let il = 0.02*(($n eq 25) + ($n eq 50))
    let vo = (v(vout)[$n] - 1.2)*1e6
    let vr = (3*v(vref)[$n] - 1.2)*1e6
    echo "point $t $&vs $&il $&vo $&vr"
  end
end
.endc
.end
