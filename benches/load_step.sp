babreg load step at the nominal code

.include cells/babreg.spice

* the sparse solver, faster on the whole macro
.option klu

* supply and reference
Vin vin_source 0 {vdd}
Rin vin_source vin 0.2
Vref vref_source 0 {vref}
Rref vref_source vref 100
Vtrim vtarget_source 0 {vtarget*1.001875}
Rtrim vtarget_source vtrim 1k
Cpad vtrim 0 2p

* macro at the nominal code, comparator idle
* The trim logic only holds the unfused code here, so the analog part is run
* with its code pins tied at that code and its own buffers driving the divider.
Xdut vin 0 vout vref vtrim 0 0 vin vin vin vin 0 cmp pd_logic pgood babreg_analog

* rail decoupling, 100 pF of MIM
Xrail1 vout 0 sky130_fd_pr__cap_mim_m3_1 w=111.65 l=111.65
Xrail2 vout 0 sky130_fd_pr__cap_mim_m3_1 w=111.65 l=111.65
Xrail3 vout 0 sky130_fd_pr__cap_mim_m3_1 w=111.65 l=111.65
Xrail4 vout 0 sky130_fd_pr__cap_mim_m3_1 w=111.65 l=111.65

* load: 100 uA, 10 mA at 10 us, back at 50 us, 0.5 us edges
Iload vout 0 pwl(0 100u 10u 100u 10.5u 10m 50u 10m 50.5u 100u 90u 100u)

* time-step marks through the first microsecond of each load edge
* The enhancer rings for the first 50 ns of an edge, which 20 ns steps miss.
* Each mark is a breakpoint, so the step stays near 2 ns there only.
Vmark_rise mark_rise 0 pulse(0 1 10u 2n 2n 2n 8n 125)
Rmark_rise mark_rise 0 1k
Vmark_fall mark_fall 0 pulse(0 1 50u 2n 2n 2n 8n 125)
Rmark_fall mark_fall 0 1k

.control
set num_threads=1
save vout vin pgood
tran 2n 90u 0 20n

* settled values before each step
meas tran v_light avg v(vout) from=6u to=10u
meas tran v_heavy avg v(vout) from=46u to=50u
meas tran v_final avg v(vout) from=86u to=90u
meas tran v_low min v(vout) from=10u to=50u
meas tran v_high max v(vout) from=50u to=90u
let undershoot = 1000*(v_light - v_low)
let overshoot = 1000*(v_high - v_heavy)

* settling: the largest departure over the last 10 us before each next event
meas tran heavy_max max v(vout) from=40u to=50u
meas tran heavy_min min v(vout) from=40u to=50u
meas tran light_max max v(vout) from=80u to=90u
meas tran light_min min v(vout) from=80u to=90u
let heavy_spread = heavy_max - heavy_min
let light_spread = light_max - light_min
let unsettled = 1000*heavy_spread
if light_spread > heavy_spread
  let unsettled = 1000*light_spread
end

* lowest PGOOD through both load edges, as a share of VIN
meas tran pgood_low min v(pgood) from=5u to=90u
meas tran supply avg v(vin) from=5u to=90u
let pg_steps = 100*pgood_low/supply

echo "undershoot_mv = $&undershoot"
echo "overshoot_mv = $&overshoot"
echo "settle_spread_mv = $&unsettled"
echo "vout_light_v = $&v_light"
echo "vout_heavy_v = $&v_heavy"
echo "pg_steps_pct = $&pg_steps"
.endc
.end
