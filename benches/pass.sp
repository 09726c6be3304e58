babreg pass device drive at 200 mV dropout

.include cells/babreg.spice

* gate at the error amplifier's lowest swing, output 200 mV below VIN
Vin vin 0 {vdd}
Vgate gate 0 0.4
Vout vout 0 {vdd - 0.2}
Xdut vin 0 gate vout 0 babreg_pass

.control
set num_threads=1
op
let drive = 1000*i(Vout)
echo "drive_ma = $&drive"
.endc
.end
