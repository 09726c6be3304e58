babreg start-up from 10 us, 50 us and 1 ms supply ramps at 100 uA

.include cells/babreg.spice

* the sparse solver, faster on the whole macro
.option klu

* supply: each ramp is held, then switched off
Vin vin_source 0 pwl(0 0 10u {vdd} 200u {vdd} 210u 0 260u 0 310u {vdd} 460u {vdd} 470u 0
+ 520u 0 1520u {vdd} 1720u {vdd})
Rin vin_source vin 0.2
Vref vref_source 0 {vref}
Rref vref_source vref 100
Vtrim vtarget_source 0 {vtarget*1.001875}
Rtrim vtarget_source vtrim 1k
Cpad vtrim 0 2p

* expected rail at the nominal code
* It is the specification's 1.5 V x VREF / 0.9 at its 0.9 V reference, and does not follow the
* bench's reference source, so a wrong reference or a wrong tap shows as a rail out of band.
Vexpected expected 0 {vtarget}
Rexpected expected 0 1meg

* macro at the nominal code, comparator idle
* The trim logic only holds the unfused code here, so the analog part is run
* with its code pins tied at that code and its own buffers driving the divider.
Xdut vin 0 vout vref vtrim 0 0 vin vin vin vin 0 cmp pd_logic pgood babreg_analog

* rail decoupling, 100 pF of MIM
Xrail1 vout 0 sky130_fd_pr__cap_mim_m3_1 w=111.65 l=111.65
Xrail2 vout 0 sky130_fd_pr__cap_mim_m3_1 w=111.65 l=111.65
Xrail3 vout 0 sky130_fd_pr__cap_mim_m3_1 w=111.65 l=111.65
Xrail4 vout 0 sky130_fd_pr__cap_mim_m3_1 w=111.65 l=111.65

* 100 uA at 1.5 V, resistive so that the unpowered rail is not pulled below ground
Rload vout 0 15k

.control
set num_threads=1
save vout vin_source expected @m.xdut.xbias.xmea.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbias.xmea2.msky130_fd_pr__nfet_01v8[id]
tran 20n 1720u 0 200n
let bias = abs(@m.xdut.xbias.xmea.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xdut.xbias.xmea2.msky130_fd_pr__nfet_01v8[id])
meas tran target avg v(expected) from=0 to=10u

* VIN crossing 1.7 V on each ramp
* The level sits 1 mV low so that the crossing exists where VIN settles at exactly 1.7 V.
meas tran fast_cross when v(vin_source)=1.699 rise=1
meas tran medium_cross when v(vin_source)=1.699 rise=2
meas tran slow_cross when v(vin_source)=1.699 rise=3

* last time outside the 1 % band before the end of each hold
let band = 0.01*target
let outside = abs(v(vout) - target) gt band
let fast_last = vecmax(outside*(time ge fast_cross)*(time le 200u)*time)
let medium_last = vecmax(outside*(time ge medium_cross)*(time le 460u)*time)
let slow_last = vecmax(outside*(time ge slow_cross)*(time le 1720u)*time)
let fast_settle = 0
let medium_settle = 0
let slow_settle = 0
if fast_last gt fast_cross
  let fast_settle = 1e6*(fast_last - fast_cross)
end
if medium_last gt medium_cross
  let medium_settle = 1e6*(medium_last - medium_cross)
end
if slow_last gt slow_cross
  let slow_settle = 1e6*(slow_last - slow_cross)
end
let settle = fast_settle
if medium_settle gt settle
  let settle = medium_settle
end
if slow_settle gt settle
  let settle = slow_settle
end

* overshoot above the value at the end of each hold
meas tran fast_settled avg v(vout) from=190u to=200u
meas tran medium_settled avg v(vout) from=450u to=460u
meas tran slow_settled avg v(vout) from=1710u to=1720u
meas tran fast_peak max v(vout) from=0 to=200u
meas tran medium_peak max v(vout) from=260u to=460u
meas tran slow_peak max v(vout) from=520u to=1720u
let fast_overshoot = 1000*(fast_peak - fast_settled)
let medium_overshoot = 1000*(medium_peak - medium_settled)
let slow_overshoot = 1000*(slow_peak - slow_settled)
let overshoot = fast_overshoot
if medium_overshoot gt overshoot
  let overshoot = medium_overshoot
end
if slow_overshoot gt overshoot
  let overshoot = slow_overshoot
end

* error amplifier bias at the end of each hold
meas tran fast_bias_amps avg bias from=190u to=200u
meas tran medium_bias_amps avg bias from=450u to=460u
meas tran slow_bias_amps avg bias from=1710u to=1720u
let fast_bias = 1e6*fast_bias_amps
let medium_bias = 1e6*medium_bias_amps
let slow_bias = 1e6*slow_bias_amps
let bias_low = fast_bias
if medium_bias lt bias_low
  let bias_low = medium_bias
end
if slow_bias lt bias_low
  let bias_low = slow_bias
end

echo "settle_us = $&settle"
echo "fast_settle_us = $&fast_settle"
echo "medium_settle_us = $&medium_settle"
echo "slow_settle_us = $&slow_settle"
echo "startup_overshoot_mv = $&overshoot"
echo "fast_overshoot_mv = $&fast_overshoot"
echo "medium_overshoot_mv = $&medium_overshoot"
echo "slow_overshoot_mv = $&slow_overshoot"
echo "fast_bias_ua = $&fast_bias"
echo "medium_bias_ua = $&medium_bias"
echo "slow_bias_ua = $&slow_bias"
echo "startup_bias_low_ua = $&bias_low"
.endc
.end
