* weldo and weldo_ret on one board, sharing VIN through 0.2 ohm from vsup and VREF through 1 kohm;
* weldo's own supply current flows through vmain
* the board powers up from rest in 10 us with EN low: an operating point with VDDD up and weldo off
* beside weldo_ret failed at ss_cold and fell back to a transient start far from the solution
vsup vsup 0 pwl(0 0 10u {vdd})
rsup vsup vin 0.2
* pad and package on VIN
cvin vin 0 10p
vref vrs 0 pwl(0 0 10u {0.4*vref_scale})
vscale scale 0 {vref_scale}
rref vrs vref 1k

* VDDD and the window references as in the fixture, rising with VIN
vdds dds 0 pwl(0 0 10u {vddd})
rdds dds vddd 1
vwl wl 0 pwl(0 0 10u 1.17)
rwl wl vwlo 1k
vwh wh 0 pwl(0 0 10u 1.23)
rwh wh vwhi 1k
xidle l0 l1 l2 l3 sh te idle
xtrim trim0 trim1 trim2 trim3 trim4 vddd trims code={trim}

vmain vin vinm 0
xdut vinm 0 vout vref vddd vwlo vwhi l0 l1 l2 l3 sh te lo hi il trim0 trim1 trim2 trim3 trim4 en weldo
xc vout 0 cpart c={cout}
xret vin 0 vret vref weldo_ret
cret vret 0 {cret}
iret vret 0 100u

* EN from the always-on domain at VRET levels through 100 ohm, high while enctl is 1
ben ens 0 v=v(vret)*v(enctl)
ren ens en 100
