babreg power-down current, discharge and recovery

.include cells/babreg.spice

* the sparse solver, faster on the whole macro
.option klu

* supply ramped in 50 us with PD high, then held
Vin vin_source 0 pwl(0 0 50u {vdd})
Rin vin_source vin 0.2
Vref vref_source 0 {vref}
Rref vref_source vref 100
Vtrim vtrim 0 {vtarget*1.001875}

* PD follows VIN until 60 us; wake, power down at 100 us, wake at 160 us,
* a 200 ns pulse at 200 us, then 100 kHz for 50 us from 240 us
Vpd pd_source 0 pwl(0 0 50u {vdd} 60u {vdd} 60.01u 0 100u 0 100.01u {vdd} 160u {vdd} 160.01u 0
+ 200u 0 200.01u {vdd} 200.2u {vdd} 200.21u 0
+ 240u 0 240.01u {vdd} 245u {vdd} 245.01u 0 250u 0 250.01u {vdd} 255u {vdd} 255.01u 0
+ 260u 0 260.01u {vdd} 265u {vdd} 265.01u 0 270u 0 270.01u {vdd} 275u {vdd} 275.01u 0
+ 280u 0 280.01u {vdd} 285u {vdd} 285.01u 0 290u 0 290.01u {vdd} 295u {vdd} 295.01u 0)
Rpd pd_source pd 50

* nominal code's output at the 0.9 V reference, for the check that the rail came up
Vexpected expected 0 {vtarget}
Rexpected expected 0 1meg

* macro at the nominal code, comparator idle
Xdut vin 0 vout vref vtrim pd 0 vin vin vin vin 0 cmp pd_logic pgood babreg_analog

* rail decoupling, 100 pF of MIM
Xrail1 vout 0 sky130_fd_pr__cap_mim_m3_1 w=111.65 l=111.65
Xrail2 vout 0 sky130_fd_pr__cap_mim_m3_1 w=111.65 l=111.65
Xrail3 vout 0 sky130_fd_pr__cap_mim_m3_1 w=111.65 l=111.65
Xrail4 vout 0 sky130_fd_pr__cap_mim_m3_1 w=111.65 l=111.65

* 100 uA resistive load, disconnected from 100 us to 160 us so that the rail
* discharges through the macro alone and the supply current is the macro's own
Vload_on load_on 0 pwl(0 1 100u 1 100.01u 0 160u 0 160.01u 1)
Sload vout load_node load_on 0 load_switch
Rload load_node 0 15k
.model load_switch sw vt=0.5 vh=0 ron=1 roff=1e15

.control
set num_threads=1
save vout vin i(Vin) expected pgood
tran 10n 340u 0 50n

* during the supply ramp with PD high
meas tran ramp_supply min i(Vin) from=0 to=60u
meas tran ramp_peak max v(vout) from=0 to=60u
meas tran ramp_rail find v(vout) at=60u
let ramp_ua = -1e6*ramp_supply
let ramp_peak_mv = 1e3*ramp_peak
let ramp_mv = 1e3*ramp_rail

* discharge after PD rises at 100 us with no load
meas tran discharged when v(vout)=0.15 fall=1 from=100u
let discharge = 1e6*(discharged - 100u)

* power-down current and rail once discharged
meas tran pd_supply avg i(Vin) from=150u to=160u
meas tran pd_rail avg v(vout) from=150u to=160u
let pd_ua = -1e6*pd_supply
let pd_mv = 1e3*pd_rail

* running value, then recovery after the 200 ns pulse and after the last 100 kHz edge
meas tran settled avg v(vout) from=190u to=200u
let pulse_out = (abs(v(vout) - settled) gt 0.01*settled) * (time ge 200.2u) * (time le 240u)
let pulse_last = vecmax(pulse_out*time)
let pulse_recovery = 1e6*(pulse_last - 200.2u)
if pulse_last lt 200.2u
  let pulse_recovery = 0
end
if pulse_last ge 239.9u
  let pulse_recovery = 40
end
let toggle_out = (abs(v(vout) - settled) gt 0.01*settled) * (time ge 295u)
let toggle_last = vecmax(toggle_out*time)
let toggle_recovery = 1e6*(toggle_last - 295u)
if toggle_last lt 295u
  let toggle_recovery = 0
end
if toggle_last ge 339.9u
  let toggle_recovery = 45
end
let recovery = pulse_recovery
if toggle_recovery gt recovery
  let recovery = toggle_recovery
end

meas tran expected_level avg v(expected) from=0 to=10u
* A rail that never came up settles too, so the running value must lie within
* 5 % of the nominal code's output, and so must the rail at the end.
meas tran final avg v(vout) from=330u to=340u
if abs(settled - expected_level) gt 0.05*expected_level
  let recovery = 45
end
if abs(final - expected_level) gt 0.05*expected_level
  let recovery = 45
end

* power-good through the 200 ns pulse: PGOOD must stay low from the pulse
* until the rail is back above 92 %, the first 100 ns left to PD's own buffers
let pulse_low = (v(vout) lt 0.92*settled) * (time ge 200u) * (time le 240u)
let pulse_back = vecmax(pulse_low*time)
let pulse_window = (time ge 200.1u) * (time le pulse_back)
let pulse_high = (v(pgood) gt 0.5*v(vin)) * pulse_window
let pulse_last = vecmax(pulse_high*time)
let pg_pulse = 0
if pulse_last gt 0
  let pg_pulse = 1e6*(pulse_last - 200.1u)
end

* highest PGOOD while PD is high, as a share of the final supply, each
* window from 100 ns after the rising edge of PD to its falling edge
let pd_windows = (time le 60u) + (time ge 100.1u)*(time le 160u) + (time ge 200.1u)*(time le 200.2u)
let pd_windows = pd_windows + (time ge 240.1u)*(time le 245u) + (time ge 250.1u)*(time le 255u)
let pd_windows = pd_windows + (time ge 260.1u)*(time le 265u) + (time ge 270.1u)*(time le 275u)
let pd_windows = pd_windows + (time ge 280.1u)*(time le 285u) + (time ge 290.1u)*(time le 295u)
meas tran supply_final avg v(vin) from=330u to=340u
let pg_power_down = 100*vecmax(pd_windows*v(pgood))/supply_final

echo "pd_current_ua = $&pd_ua"
echo "pd_vout_mv = $&pd_mv"
echo "pd_discharge_us = $&discharge"
echo "pd_ramp_supply_ua = $&ramp_ua"
echo "pd_ramp_rail_mv = $&ramp_mv"
echo "pd_ramp_peak_mv = $&ramp_peak_mv"
echo "pd_recovery_us = $&recovery"
echo "pd_pulse_recovery_us = $&pulse_recovery"
echo "pd_toggle_recovery_us = $&toggle_recovery"
echo "pg_pulse_us = $&pg_pulse"
echo "pg_power_down_pct = $&pg_power_down"
.endc
.end
