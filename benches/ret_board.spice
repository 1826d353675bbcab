* weldo_ret on its board: VIN through 0.2 ohm from vsup, VREF from 0.4 V through 1 kohm
rsup vsup vin 0.2
vref vrs 0 0.4
rref vrs vref 1k
xdut vin 0 vret vref weldo_ret
