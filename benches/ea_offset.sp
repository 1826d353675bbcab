* weldo_ea input offset
* the amplifier closed around the pass follower as in weldo_core, its bias currents from weldo_bias
* so that they follow the corner as the block sees them
.include benches/fixture.spice
vsup vsup 0 {vdd}
rsup vsup vin 0.2
vref vrs 0 0.4
rref vrs vref 1k

xbias vin 0 vref ib_ea ib_drv ib_ilim ib_win ib_start weldo_bias
xea vin vout 0 vref vfb ib_ea ib_drv ibuf hold n2 vg weldo_ea
xpass vin vg vout 0 vin weldo_pass

* the current limit's 2 uA bias stands in for IBUF, which is 2.5 uA at 1 mA in the part
rbuf ibuf ib_ilim 1

* the window's and start-up's bias inputs, each a diode-connected hv PMOS as at those blocks' inputs
xmwin ib_win ib_win vin vin sg13_hv_pmos w=2u l=2u ng=1
xmst ib_start ib_start vin vin sg13_hv_pmos w=2u l=2u ng=1

* ideal divide-by-3 with the divider's 120 kohm, so that only the amplifier mismatches
rtop vout vfb 80k
rbot vfb 0 40k

xc vout 0 cpart c=1u
iload vout 0 1m
.nodeset v(vout)=1.2 v(vg)=2.2 v(n2)=1.4 v(hold)=0.35
.control
op
let verr = v(vout) - 3*v(vrs)
echo "vout_start_v = $&v(vout)"
* a dead bias or a stalled loop voids the run
if (abs(verr) lt 0.05) and (-i(vref) gt 50n)
  let offset = 1000*(v(vfb) - v(vref))
  echo "offset_mv = $&offset"
end
.endc
.end
