babreg load step with an offset at the enhancer amplifier

.include cells/babreg.spice

* the sparse solver, faster on the whole macro
.option klu

* supply and reference
Vin vin_source 0 {vdd}
Rin vin_source vin 0.2
Vref vref_source 0 {vref}
Rref vref_source vref 100
Vtrim vtrim 0 {vtarget*1.001875}

* macro at the nominal code, built from its blocks
* Voffset stands for 4 sigma of amplifier and error-amplifier offset as
* the enhancer amplifier sees it, in either sign.
Xbias vin 0 ib_ea ib_sre ib_pg 0 vin babreg_bias
Xrefdiv vref 0 vr1 vr2 vpg babreg_refdiv
Xcore vin 0 gate vout vr1 vfb vr2 vfb1_offset ib_ea ib_sre 0 vin babreg_core
Xpass vin 0 gate vout 0 babreg_pass
Xdivider vin 0 vout vfb vfb1 d4 d3 d2 d1 d0 babreg_divider
Voffset vfb1_offset vfb1 {ota_offset}
Xcmp vin 0 vout vtrim strobe cmp babreg_cmp
Xdrive4 0 0 0 vin vin d4 sky130_fd_sc_hd__buf_2
Xdrive3 vin 0 0 vin vin d3 sky130_fd_sc_hd__buf_2
Xdrive2 vin 0 0 vin vin d2 sky130_fd_sc_hd__buf_2
Xdrive1 vin 0 0 vin vin d1 sky130_fd_sc_hd__buf_2
Xdrive0 vin 0 0 vin vin d0 sky130_fd_sc_hd__buf_2
Xdrive_strobe 0 0 0 vin vin strobe sky130_fd_sc_hd__buf_2
Xilim vin 0 gate vout vref 0 vin babreg_ilim
Xpgood vin 0 vfb vpg vr1 ib_pg 0 vin pgood babreg_pgood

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
save vout
tran 2n 90u 0 20n

meas tran v_light avg v(vout) from=6u to=10u
meas tran v_heavy avg v(vout) from=46u to=50u
meas tran v_low min v(vout) from=10u to=50u
meas tran v_high max v(vout) from=50u to=90u
let undershoot = 1000*(v_light - v_low)
let overshoot = 1000*(v_high - v_heavy)

meas tran heavy_max max v(vout) from=40u to=50u
meas tran heavy_min min v(vout) from=40u to=50u
meas tran light_max max v(vout) from=80u to=90u
meas tran light_min min v(vout) from=80u to=90u
let unsettled = 1000*(heavy_max - heavy_min)
if light_max - light_min > heavy_max - heavy_min
  let unsettled = 1000*(light_max - light_min)
end

echo "undershoot_mv = $&undershoot"
echo "overshoot_mv = $&overshoot"
echo "settle_spread_mv = $&unsettled"
.endc
.end
