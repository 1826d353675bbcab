* weldo divider ratio
.param vout_v=1.2
vsrc vs 0 {vout_v}
rsrc vs vout 10
xdut vout vfb 0 trim0 trim1 trim2 trim3 trim4 weldo_divider
* the pair's input gate
cin vfb 0 5f
.control
op
let vo = v(vout)
let vf = v(vfb)
let idiv = -i(vsrc)
let idiv_ua = idiv*1e6
echo "vout_start_v = $&vo"
echo "divider_current_ua = $&idiv_ua"
if (abs(vo - 1.2) lt 0.01) and (idiv gt 5u) and (idiv lt 20u)
  let err = 100*(vf/vo*3 - 1)
  echo "ratio_error_pct = $&err"
end
.endc
.end
