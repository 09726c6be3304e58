babreg wake-up from power-down at 100 uA and 10 mA, then with the reference ramping

.include cells/babreg.spice

* the sparse solver, faster on the whole macro
.option klu

* supply steady, reference at its value
Vin vin_source 0 {vdd}
Rin vin_source vin 0.2
Vref vref_source 0 pwl(0 {vref} 160u {vref} 160.01u 0 165u 0 185u {vref})
Rref vref_source vref 100
Vtrim vtrim 0 {vtarget*1.001875}

* power-down for 20 us, wake with 100 uA, power-down again, wake with 10 mA
* From 160 us the reference is removed for a 5 us power-down and ramps back over
* 20 us from the falling edge of PD, still with 10 mA.
Vpd pd_source 0 pwl(0 {vdd} 20u {vdd} 20.01u 0 80u 0 80.01u {vdd} 100u {vdd} 100.01u 0
+ 160u 0 160.01u {vdd} 165u {vdd} 165.01u 0)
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

* A powered-down domain draws nothing from a discharged rail, so both loads are
* resistors: 100 uA until 80 us, then 10 mA, each at 1.5 V.
Rlight vout 0 15k
Vheavy heavy 0 pwl(0 0 80u 0 80.01u 1)
Sheavy vout load_heavy heavy 0 load_switch
Rheavy load_heavy 0 150 $ with the switch and Rlight, 150 ohm
.model load_switch sw vt=0.5 vh=0 ron=1.5 roff=1e12

.control
set num_threads=1
save vout vin i(Vin) expected pgood
tran 10n 195u 0 20n

* settled values at the end of each wake-up
meas tran light_settled avg v(vout) from=70u to=80u
meas tran heavy_settled avg v(vout) from=150u to=160u

* rail before each wake-up
meas tran light_start find v(vout) at=20u
meas tran heavy_start find v(vout) at=100u

* last time outside 1 % of the settled value after each falling edge of PD
let light_out = (abs(v(vout) - light_settled) gt 0.01*light_settled) * (time ge 20u) * (time le 80u)
let heavy_out = (abs(v(vout) - heavy_settled) gt 0.01*heavy_settled) * (time ge 100u) * (time le 160u)
let light_last = vecmax(light_out*time)
let heavy_last = vecmax(heavy_out*time)
let light_wake = 1e6*(light_last - 20u)
let heavy_wake = 1e6*(heavy_last - 100u)
if light_last lt 20u
  let light_wake = 0
end
if heavy_last lt 100u
  let heavy_wake = 0
end

* A rail still moving at the end of its window is reported as the whole window.
if light_last ge 79.9u
  let light_wake = 60
end
if heavy_last ge 159.9u
  let heavy_wake = 60
end
let wake = light_wake
if heavy_wake gt wake
  let wake = heavy_wake
end

* overshoot above each settled value
meas tran light_peak max v(vout) from=20u to=80u
meas tran heavy_peak max v(vout) from=100u to=160u
let light_over = 1e3*(light_peak - light_settled)
let heavy_over = 1e3*(heavy_peak - heavy_settled)
let over = light_over
if heavy_over gt over
  let over = heavy_over
end

* peak supply current while waking
meas tran light_supply min i(Vin) from=20u to=80u
meas tran heavy_supply min i(Vin) from=100u to=160u
let supply = -1e3*light_supply
if -1e3*heavy_supply gt supply
  let supply = -1e3*heavy_supply
end

* A rail that was not discharged before PD fell makes the wake-up time meaningless.
let start = light_start
if heavy_start gt start
  let start = heavy_start
end
if start gt 0.05
  let wake = 60
end

meas tran expected_level avg v(expected) from=0 to=10u
* A rail that never came up settles too, so each settled value must lie within
* 5 % of the nominal code's output.
if abs(light_settled - expected_level) gt 0.05*expected_level
  let wake = 60
end
if abs(heavy_settled - expected_level) gt 0.05*expected_level
  let wake = 60
end
let start_mv = 1e3*start

* power-good: each wake-up's window from the falling edge of PD
* The ramped wake-up settles where the 10 mA one did, so that is its final value.
let pg_high = v(pgood) gt 0.5*v(vin)
let light_window = (time ge 20u) * (time le 80u)
let heavy_window = (time ge 100u) * (time le 160u)
let ramp_window = time ge 165u

* first rise of PGOOD in each window, 1 s when it never rises
let light_flag = pg_high * light_window
let heavy_flag = pg_high * heavy_window
let ramp_flag = pg_high * ramp_window
let light_pg = vecmin(light_flag*time + (1 - light_flag))
let heavy_pg = vecmin(heavy_flag*time + (1 - heavy_flag))
let ramp_pg = vecmin(ramp_flag*time + (1 - ramp_flag))

* last passage of 92 % on the way up before that rise
* The light wake-up rings through 90 % after its overshoot, and the rise is
* timed from the rail's last crossing, which the comparator has to see.
let light_low = (v(vout) lt 0.92*light_settled) * light_window * (time lt light_pg)
let heavy_low = (v(vout) lt 0.92*heavy_settled) * heavy_window * (time lt heavy_pg)
let ramp_low = (v(vout) lt 0.92*heavy_settled) * ramp_window * (time lt ramp_pg)
let light_92 = vecmax(light_low*time)
let heavy_92 = vecmax(heavy_low*time)
let ramp_92 = vecmax(ramp_low*time)

* rise after the rail passes 92 %, worst of the two plain wake-ups
* A PGOOD that never rises, in any of the three wake-ups, reads as the whole 60 us.
let pg_rise = 1e6*(light_pg - light_92)
if 1e6*(heavy_pg - heavy_92) gt pg_rise
  let pg_rise = 1e6*(heavy_pg - heavy_92)
end
let pg_ramp_rise = 1e6*(ramp_pg - ramp_92)
if light_pg ge 1
  let pg_rise = 60
end
if heavy_pg ge 1
  let pg_rise = 60
end
if ramp_pg ge 1
  let pg_rise = 60
  let pg_ramp_rise = 30
end

* deepest rail below 90 % of its final value while PGOOD is high, all three wake-ups
let light_short = light_flag * (0.9*light_settled - v(vout)) - (1 - light_flag)
let heavy_short = heavy_flag * (0.9*heavy_settled - v(vout)) - (1 - heavy_flag)
let ramp_short = ramp_flag * (0.9*heavy_settled - v(vout)) - (1 - ramp_flag)
let pg_margin = vecmax(light_short)
if vecmax(heavy_short) gt pg_margin
  let pg_margin = vecmax(heavy_short)
end
if vecmax(ramp_short) gt pg_margin
  let pg_margin = vecmax(ramp_short)
end
let pg_margin = 1e3*pg_margin
let pg_early = pg_margin
if pg_early lt 0
  let pg_early = 0
end

echo "wakeup_us = $&wake"
echo "wakeup_light_us = $&light_wake"
echo "wakeup_heavy_us = $&heavy_wake"
echo "wakeup_overshoot_mv = $&over"
echo "wakeup_supply_ma = $&supply"
echo "wakeup_start_mv = $&start_mv"
echo "pg_rise_us = $&pg_rise"
echo "pg_ramp_rise_us = $&pg_ramp_rise"
echo "pg_early_mv = $&pg_early"
echo "pg_early_margin_mv = $&pg_margin"
.endc
.end
