babreg enhancer rest margins and idle output currents

.include cells/babreg_sre.spice

* supply, references and bias
* The gate is held at its 100 uA operating point, so the source that holds it
* carries exactly the output devices' current.
Vin vin_source 0 {vdd}
Rin vin_source vin 0.2
Vgate gate 0 {vdd - 0.65}
Vr2 vr2 0 {vref}
Vfb1 vfb1 0 {vref}
Ibias ib 0 2u

* output: slopes that double every 5 us, down and then back up
* Through the 1 us high-pass each slope moves VH by the slope times the time
* constant, so a branch trips at the VH offset that equals its rest margin.
* Only C3 sees VOUT here, so its swing below ground does no harm.
Vout vout 0 pwl(0 1.5 20u 1.5 25u 1.45 30u 1.35 35u 1.15 40u 0.75 45u -0.05 50u -1.65
+ 70u -1.65 75u -1.6 80u -1.5 85u -1.3 90u -0.9 95u -0.1 100u 1.5 110u 1.5)

Xdut vin 0 vout gate vr2 vfb1 ib 0 vin babreg_sre

.control
set num_threads=1
save vout i(Vgate) xdut.vh @m.xdut.xm10.msky130_fd_pr__nfet_01v8[id] @m.xdut.xm8.msky130_fd_pr__pfet_01v8[id]
tran 20n 110u 0 50n

* idle currents and VH at rest
meas tran vh_rest avg v(xdut.vh) from=15u to=20u
meas tran m10_current avg @m.xdut.xm10.msky130_fd_pr__nfet_01v8[id] from=15u to=20u
meas tran m8_current avg @m.xdut.xm8.msky130_fd_pr__pfet_01v8[id] from=15u to=20u

* VH where either output device passes 1 uA
let sink = -i(Vgate)
meas tran down_trip when sink=1u rise=1 from=20u to=60u
meas tran up_trip when sink=-1u fall=1 from=70u to=110u
meas tran vh_down find v(xdut.vh) at=down_trip
meas tran vh_up find v(xdut.vh) at=up_trip

let m10_rest = 1e9*abs(m10_current)
let m8_rest = 1e9*abs(m8_current)
let down_margin = 1000*(vh_rest - vh_down)
let up_margin = 1000*(vh_up - vh_rest)
echo "m10_rest_na = $&m10_rest"
echo "m8_rest_na = $&m8_rest"
echo "pulldown_margin_mv = $&down_margin"
echo "pullup_margin_mv = $&up_margin"
.endc
.end
