* the regulator on its test board, for the benches that leave its test inputs idle
* VIN through 0.2 ohm from vsup, VREF from 0.4 V through 1 kohm, the window references and VDDD
rsup vsup vin 0.2
vref vrs 0 0.4
rref vrs vref 1k
xref vwlo vwhi vddd refs vddd={vddd}
xidle l0 l1 l2 l3 sh te idle
xdut vin 0 vout vref vddd vwlo vwhi l0 l1 l2 l3 sh te lo hi il trim0 trim1 trim2 trim3 trim4 en weldo
xen en enable
