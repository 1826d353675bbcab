* weldo_ea input offset
.include benches/fixture.spice
vsup vsup 0 {vdd}
rsup vsup vin 0.2
vref vrs 0 0.4
rref vrs vref 1k

* bias currents as weldo_bias and weldo_ilim sink them at 1 mA
ibea ib_ea 0 2u
ibdrv ib_drv 0 2u
ibuf ibuf 0 2.5u

xea vin vout 0 vref vfb ib_ea ib_drv ibuf hold n2 vg weldo_ea

* pass follower as in weldo_pass, without its sense device and clamp
xp1 vin vg vout 0 sg13_hv_nmos w=200u l=0.6u ng=10
xp2 vin vg vout 0 sg13_hv_nmos w=200u l=0.6u ng=10
xp3 vin vg vout 0 sg13_hv_nmos w=200u l=0.6u ng=10
xp4 vin vg vout 0 sg13_hv_nmos w=200u l=0.6u ng=10
xp5 vin vg vout 0 sg13_hv_nmos w=200u l=0.6u ng=10
xp6 vin vg vout 0 sg13_hv_nmos w=200u l=0.6u ng=10
xp7 vin vg vout 0 sg13_hv_nmos w=200u l=0.6u ng=10
xp8 vin vg vout 0 sg13_hv_nmos w=200u l=0.6u ng=10
xp9 vin vg vout 0 sg13_hv_nmos w=200u l=0.6u ng=10
xp10 vin vg vout 0 sg13_hv_nmos w=200u l=0.6u ng=10
xp11 vin vg vout 0 sg13_hv_nmos w=200u l=0.6u ng=10
xp12 vin vg vout 0 sg13_hv_nmos w=200u l=0.6u ng=10
xp13 vin vg vout 0 sg13_hv_nmos w=200u l=0.6u ng=10
xp14 vin vg vout 0 sg13_hv_nmos w=200u l=0.6u ng=10
xp15 vin vg vout 0 sg13_hv_nmos w=200u l=0.6u ng=10

* ideal divide-by-3 with the divider's 120 kohm, so that only the amplifier mismatches
rtop vout vfb 80k
rbot vfb 0 40k

xc vout 0 cpart c=1u
iload vout 0 1m
.nodeset v(vout)=1.2 v(vg)=2.2 v(n2)=1.4
.control
op
let verr = v(vout) - 3*v(vrs)
echo "vout_start_v = $&v(vout)"
if abs(verr) lt 0.05
  let offset = 1000*(v(vfb) - v(vref))
  echo "offset_mv = $&offset"
end
.endc
.end
