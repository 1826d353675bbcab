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
xdut vin 0 vout vref vddd vwlo vwhi l0 l1 l2 l3 sh te lo hi il trim0 trim1 trim2 trim3 trim4 weldo
xc vout 0 cpart c=1u
iload vout 0 0
.nodeset v(vout)=1.2 v(xdut.xcore.vg)=2.2 v(xdut.xcore.n2)=1.4
.control
let errs = vector(42)
let good = 0
let k = 0
foreach vs 3.0 3.6
  alter vsup dc = $vs
  dc iload 0 20m 1m
  if k eq 0
    let v0 = v(vout)[0]
    echo "vout_start_v = $&v0"
  end
  let e = v(vout) - 3*v(vref)
  let ib = -i(vref)
  foreach n 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
    if (abs(e[$n]) lt 0.03) and (ib[$n] gt 50n)
      let good = good + 1
    end
    let errs[k] = e[$n]*1000
    let k = k + 1
  end
end
if good eq 42
  let emax = maximum(errs)
  let emin = minimum(errs)
  echo "err_max_mv = $&emax"
  echo "err_min_mv = $&emin"
end
.endc
.end
