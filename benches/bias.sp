babreg bias currents into the core's own loads

* supply, ramped once and then held
Vin vin 0 pwl(0 0 10u {vdd})

Xdut vin 0 ib_ea ib_sre vin 0 vin babreg_bias

* error amplifier bias stack on IB_EA, as in the core
Vea_meter ea_load ib_ea 0
XMB yb ea_load ybs vin sky130_fd_pr__pfet_01v8_lvt w=24 l=1.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMBB ybs yb vin vin sky130_fd_pr__pfet_01v8_lvt w=24 l=1.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
XRB yb ea_load 0 sky130_fd_pr__res_high_po w=0.35 l=88

* enhancer bias diode on IB_SRE, as in the core
Vsre_meter sre_load ib_sre 0
XMB0A sre_load sre_load vin vin sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB0B sre_load sre_load vin vin sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1
save vin ib_ea ib_sre v(xdut.ng) v(xdut.pg) v(xdut.sense) i(Vea_meter) i(Vsre_meter) @m.xdut.xmua.msky130_fd_pr__pfet_01v8[id] @m.xdut.xms.msky130_fd_pr__nfet_01v8[id] @m.xdut.xm1.msky130_fd_pr__nfet_01v8[id]
tran 10n 100u 0 100n

* output currents once running
meas tran ea_current avg i(Vea_meter) from=80u to=100u
meas tran sre_current avg i(Vsre_meter) from=80u to=100u
meas tran loop_current avg @m.xdut.xm1.msky130_fd_pr__nfet_01v8[id] from=80u to=100u
let ib_ea = 1e6*ea_current
let ib_sre = 1e6*sre_current
let ib_loop = 1e6*loop_current

* start-up branch once running, both paths out of PG
meas tran stack_current avg @m.xdut.xmua.msky130_fd_pr__pfet_01v8[id] from=80u to=100u
meas tran kick_current avg @m.xdut.xms.msky130_fd_pr__nfet_01v8[id] from=80u to=100u
let startup_branch = 1e9*(abs(stack_current) + abs(kick_current))

* settling after the ramp: last time IB_EA is outside 10 % of its running value
* A current that has not settled by the end of the run gives the whole 90 us window.
let outside = (abs(i(Vea_meter) - ea_current) gt 0.1*abs(ea_current)) * (time ge 10u)
let last_outside = vecmax(outside*time)
let ramp_settle = 1e6*(last_outside - 10u)
if last_outside ge 99.9u
  let ramp_settle = 90
end
if last_outside lt 10u
  let ramp_settle = 0
end

meas tran ng_volts avg v(xdut.ng) from=80u to=100u
meas tran pg_volts avg v(xdut.pg) from=80u to=100u
meas tran sense_volts avg v(xdut.sense) from=80u to=100u

echo "ib_ea_ua = $&ib_ea"
echo "ib_sre_ua = $&ib_sre"
echo "ib_loop_ua = $&ib_loop"
echo "startup_branch_na = $&startup_branch"
echo "ramp_settle_us = $&ramp_settle"
.endc
.end
