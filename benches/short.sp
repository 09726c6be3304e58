babreg output short, release, load ramp and 20 ohm load in current limit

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

* macro at the nominal code, comparator idle
Xdut vin 0 vout vref vtrim 0 0 vin vin vin vin 0 cmp pd_logic pgood babreg_analog

* rail decoupling, 100 pF of MIM
Xrail1 vout 0 sky130_fd_pr__cap_mim_m3_1 w=111.65 l=111.65
Xrail2 vout 0 sky130_fd_pr__cap_mim_m3_1 w=111.65 l=111.65
Xrail3 vout 0 sky130_fd_pr__cap_mim_m3_1 w=111.65 l=111.65
Xrail4 vout 0 sky130_fd_pr__cap_mim_m3_1 w=111.65 l=111.65

* 1 ohm short from 5 us to 35 us, 100 uA to 60 us, a ramp to 40 mA by 85 us,
* then 20 ohm to 105 us
* The light load and the ramp fade out below 50 mV of VOUT. Once the limit
* holds, a current source would pull the rail below ground.
Blight vout 0 i = 100u*tanh(v(vout)/0.05)
Vramp ramp 0 pwl(0 0 60u 0 85u 39.9m 85.01u 0)
Bramp vout 0 i = v(ramp)*tanh(v(vout)/0.05)
Vshort_on short_on 0 pwl(0 0 5u 0 5.01u 1 35u 1 35.01u 0)
Sshort vout short_node short_on 0 load_switch
Rshort short_node 0 0.99 $ with the switch, 1 ohm
Vheavy_on heavy_on 0 pwl(0 0 85u 0 85.01u 1)
Sheavy vout heavy_node heavy_on 0 load_switch
Rheavy heavy_node 0 19.99 $ with the switch, 20 ohm
.model load_switch sw vt=0.5 vh=0 ron=0.01 roff=1e12

* time-step marks through the first half microsecond of each load edge
Vmark_short mark_short 0 pulse(0 1 5u 2n 2n 2n 8n 63)
Rmark_short mark_short 0 1k
Vmark_release mark_release 0 pulse(0 1 35u 2n 2n 2n 8n 63)
Rmark_release mark_release 0 1k
Vmark_heavy mark_heavy 0 pulse(0 1 85u 2n 2n 2n 8n 63)
Rmark_heavy mark_heavy 0 1k

.control
set num_threads=1
save vout vin i(Vin) pgood
tran 2n 105u 0 20n

* rail at 100 uA before the short
meas tran v_light avg v(vout) from=3u to=5u

* supply current in the short, peak and held
let supply = -i(Vin)
meas tran short_peak max supply from=5u to=35u
meas tran short_held max supply from=25u to=35u
meas tran short_low min supply from=25u to=35u
meas tran short_mean avg supply from=25u to=35u
meas tran short_vout avg v(vout) from=25u to=35u
let short_ma = 1e3*short_held
let short_peak_ma = 1e3*short_peak
let short_ripple = 100*(short_held - short_low)/short_mean

* supply current and rail into 20 ohm
meas tran heavy_high max supply from=95u to=105u
meas tran heavy_low min supply from=95u to=105u
meas tran heavy_mean avg supply from=95u to=105u
meas tran heavy_vout avg v(vout) from=95u to=105u
let heavy_ma = 1e3*heavy_high
let heavy_ripple = 100*(heavy_high - heavy_low)/heavy_mean
let ripple = short_ripple
if heavy_ripple gt ripple
  let ripple = heavy_ripple
end

* A 20 ohm load that the limit does not hold reads as 100 %.
if heavy_vout gt 0.95*v_light
  let ripple = 100
end

* release: last time outside 1 % of the settled value, and the overshoot
meas tran released avg v(vout) from=58u to=60u
let outside = (abs(v(vout) - released) gt 0.01*released) * (time ge 35u) * (time le 60u)
let last_out = vecmax(outside*time)
let release_us = 1e6*(last_out - 35u)
if last_out lt 35u
  let release_us = 0
end
meas tran release_peak max v(vout) from=35u to=60u
let release_mv = 1e3*(release_peak - released)

* A rail that is still moving or never came back is reported as the whole window.
if last_out ge 59.9u
  let release_us = 25
end
if abs(released - v_light) gt 0.05*v_light
  let release_us = 25
end

* headroom: ramp load where the rail leaves 95 % of its 100 uA value
* A rail that never leaves it is reported at the ramp's end, 40 mA.
let low_rail = (v(vout) lt 0.95*v_light) * (time ge 60u) * (time le 85u)
let first_low = vecmin(low_rail*time + (1 - low_rail)*85u)
let headroom = 1e3*(0.1m + 39.9m*(first_low - 60u)/25u)

* power-good after the short starts
* A PGOOD that never falls reads the whole short, and so does one that was not
* high before it, because then the bench cannot see it fall.
meas tran vin_level avg v(vin) from=3u to=5u
meas tran pg_start find v(pgood) at=5u
let pg_low = (v(pgood) lt 0.5*vin_level) * (time ge 5u) * (time le 35u)
let pg_fall = vecmin(pg_low*time + (1 - pg_low)*35u)
let pg_us = 1e6*(pg_fall - 5u)
if pg_start lt 0.5*vin_level
  let pg_us = 30
end

let short_vout_mv = 1e3*short_vout
echo "short_current_ma = $&short_ma"
echo "short_peak_ma = $&short_peak_ma"
echo "short_vout_mv = $&short_vout_mv"
echo "limit_ripple_pct = $&ripple"
echo "short_ripple_pct = $&short_ripple"
echo "heavy_ripple_pct = $&heavy_ripple"
echo "heavy_current_ma = $&heavy_ma"
echo "heavy_vout_v = $&heavy_vout"
echo "release_settle_us = $&release_us"
echo "release_overshoot_mv = $&release_mv"
echo "limit_headroom_ma = $&headroom"
echo "pg_short_us = $&pg_us"
.endc
.end
