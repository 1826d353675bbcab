* weldo model: pass device and sense device at the loop's operating point
vin vin 0 dc {vin_op} ac 0
vg vg 0 dc {vg_op} ac 0
vout vout 0 dc {vout_op} ac 0
* the limit's cascode holds the sense drain at VIN
vsense isense vin 0
xpass vin vg vout 0 isense weldo_pass

.control
set wr_singlescale
set wr_vecnames
op
let iout = i(vout)
echo "iout = $&iout"

* i(vout) is the current that the pass device sends into VOUT
alter vin ac = 1
ac dec 20 10 10meg
let ydrain = i(vout)
alter vin ac = 0
alter vg ac = 1
ac dec 20 10 10meg
let ygate = i(vout)
alter vg ac = 0
alter vout ac = 1
ac dec 20 10 10meg
let ysource = -i(vout)
let ydrain_re = real(ac1.ydrain)
let ydrain_im = imag(ac1.ydrain)
let ygate_re = real(ac2.ygate)
let ygate_im = imag(ac2.ygate)
let ysource_re = real(ysource)
let ysource_im = imag(ysource)
wrdata pass.dat ydrain_re ydrain_im ygate_re ygate_im ysource_re ysource_im
.endc
.end
