babreg bias restart after power-down with VIN steady

* supply, ramped once and then held
Vin vin 0 pwl(0 0 10u {vdd})

* power-down from 60 us to 80 us, with its complement
Vpd pd_source 0 pwl(0 0 60u 0 60.01u {vdd} 80u {vdd} 80.01u 0)
Rpd pd_source pd 50
Vpdb pdb_source 0 pwl(0 {vdd} 60u {vdd} 60.01u 0 80u 0 80.01u {vdd})
Rpdb pdb_source pdb 50

Xdut vin 0 ib_ea ib_sre vin pd pdb babreg_bias

* error amplifier bias stack on IB_EA, as in the core
Vea_meter ea_load ib_ea 0
XMB yb ea_load ybs vin sky130_fd_pr__pfet_01v8_lvt w=24 l=1.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMBB ybs yb vin vin sky130_fd_pr__pfet_01v8_lvt w=24 l=1.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
XRB yb ea_load 0 sky130_fd_pr__res_high_po w=0.35 l=88

* enhancer bias diode on IB_SRE, as in the core
Vsre_meter sre_load ib_sre 0
XMB0A sre_load sre_load vin vin sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB0B sre_load sre_load vin vin sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Gear integration, because trapezoidal ringing after the PD edges reads as
* an unsettled current on the meters
.option method=gear

.control
set num_threads=1
save vin i(Vea_meter) v(xdut.ng) v(xdut.pg)
tran 10n 300u 0 100n

* running value before power-down, and the value in power-down
meas tran running avg i(Vea_meter) from=50u to=60u
meas tran held avg i(Vea_meter) from=75u to=80u
let ib_running = 1e6*running
let ib_held = 1e9*held

* last time outside a 10 % band after the release
* A current that never returns gives the whole 220 us window.
let outside = (abs(i(Vea_meter) - running) gt 0.1*abs(running)) * (time ge 80u)
let last_outside = vecmax(outside*time)
let restart = 1e6*(last_outside - 80u)
if last_outside ge 299.9u
  let restart = 220
end
if last_outside lt 80u
  let restart = 0
end

* a power-down that did not stop the loop proves nothing, so report the whole window
if abs(held) gt 0.01*abs(running)
  let restart = 220
end

echo "restart_us = $&restart"
echo "ib_running_ua = $&ib_running"
echo "ib_held_na = $&ib_held"
.endc
.end
