* weldo_ret accuracy
.include netlist/weldo_ret.spice
vsup vsup 0 3.0
.include benches/ret_board.spice
cret vret 0 1n
iload vret 0 0
.nodeset v(vret)=1.2 v(xdut.vg)=1.95
.control
* VIN swept inside the two loads
dc vsup 3.0 3.6 0.6 iload 0 1m 1m
let vr = v(vret)
let v0 = vr[0]
echo "vret_start_v = $&v0"
let errs = (vr - 3*v(vref))*1000
let ib = -i(vref)
let ok = (abs(errs) lt 60) and (ib gt 1n)
if (length(ok) eq 4) and (mean(ok) eq 1)
  let emax = maximum(errs)
  let emin = minimum(errs)
  echo "err_max_mv = $&emax"
  echo "err_min_mv = $&emin"
end
.endc
.end
