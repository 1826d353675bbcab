* weldo accuracy
.include benches/fixture.spice
.include netlist/weldo.spice
.param vref_v=0.4
vsup vsup 0 3.0
rsup vsup vin 0.2
vref vrs 0 {vref_v}
rref vrs vref 1k
xref vwlo vwhi vddd refs vddd={vddd}
xidle l0 l1 l2 l3 sh te idle
xdut vin 0 vout vref vddd vwlo vwhi l0 l1 l2 l3 sh te lo hi il trim0 trim1 trim2 trim3 trim4 en weldo
xen en enable
xc vout 0 cpart c=1u
iload vout 0 0
.nodeset v(vout)=1.2 v(xdut.xcore.vg)=2.2 v(xdut.xcore.n2)=1.4

* at tt no operating point converged in its 100 plain Newton iterations from the nodesets, so
* the first one goes straight to gmin stepping
.option noopiter

.control
* VIN swept inside the load's 5 mA steps, so that each point starts from a close one and
* 3.6 V needs no operating point of its own from scratch; 10 points, 3.0 V and no load first
dc vsup 3.0 3.6 0.6 iload 0 20m 5m
let vo = v(vout)
let v0 = vo[0]
echo "vout_start_v = $&v0"
let errs = (vo - 3*v(vref))*1000
let ib = -i(vref)
let ok = (abs(errs) lt 30) and (ib gt 50n)
if (length(ok) eq 10) and (mean(ok) eq 1)
  let emax = maximum(errs)
  let emin = minimum(errs)
  echo "err_max_mv = $&emax"
  echo "err_min_mv = $&emin"
end
.endc
.end
