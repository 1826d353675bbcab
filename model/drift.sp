* weldo model: output error at 10 mA and 3.3 V over temperature, the trim condition's drift
.include benches/fixture.spice
.include netlist/weldo.spice
vsup vsup 0 3.3
rsup vsup vin 0.2
vref vrs 0 0.4
rref vrs vref 1k
xref vwlo vwhi vddd refs vddd={vddd}
xidle l0 l1 l2 l3 sh te idle
xtrim trim0 trim1 trim2 trim3 trim4 vddd trims code=0
xdut vin 0 vout vref vddd vwlo vwhi l0 l1 l2 l3 sh te lo hi il trim0 trim1 trim2 trim3 trim4 en weldo
xen en enable
xc vout 0 cpart c=1u
iload vout 0 10m
.nodeset v(vout)=1.2 v(xdut.xcore.vg)=2.2 v(xdut.xcore.n2)=1.4

.control
option temp = -40
op
let deviation_uv = (v(vout) - 3*v(vref))*1e6
echo "deviation_cold_uv = $&deviation_uv"

option temp = 27
op
let deviation_uv = (v(vout) - 3*v(vref))*1e6
echo "deviation_room_uv = $&deviation_uv"

option temp = 105
op
let deviation_uv = (v(vout) - 3*v(vref))*1e6
echo "deviation_hot_uv = $&deviation_uv"
.endc
.end
