babreg from power-up through the trim search, the fuse handover, a power-down and a load step

.include cells/babreg.spice

* the sparse solver, several times faster on the logic's cells
.option klu

.param ref_low = -0.04

* supply ramp in 50 us, reference 4 % low, tester target half a step high
* With the reference low, the nominal code gives VOUT 4 % low, so only a
* search that runs reaches the band.
Vin vin_source 0 pwl(0 0 50u {vdd})
Rin vin_source vin 0.2
Vref vref_source 0 {vref*(1 + ref_low)}
Rref vref_source vref 100
Vtrim vtarget_source 0 {vtarget*1.001875}
Rtrim vtarget_source vtrim 1k
Cpad vtrim 0 2p

* tester: 200 kHz clock until 150 us, reset held until 70 us, TRIM_EN high 50 us to 160 us
* The clock source stops by its pulse count, so every edge it makes is a breakpoint.
Vclk clk_source 0 pulse(0 {vdd} 2.5u 5n 5n 2.495u 5u 30)
Rclk clk_source clk 50
Cclk clk 0 1p
Ven en_source 0 pwl(0 0 50u 0 50.005u {vdd} 160u {vdd} 160.005u 0)
Ren en_source trim_en 50
Vrst rst_source 0 pwl(0 0 70u 0 70.005u {vdd})
Rrst rst_source rst_n 50

* fuses blown from the search result
* Each FUSE_CODE pin follows TRIM_CODE while TRIM_EN is high and keeps that
* value on a capacitor once it falls, so the handover uses whatever code the
* search left and a later power-down, which resets the search, cannot move it.
Sfuse4 code4 fuse4 trim_en 0 fuse_switch
Sfuse3 code3 fuse3 trim_en 0 fuse_switch
Sfuse2 code2 fuse2 trim_en 0 fuse_switch
Sfuse1 code1 fuse1 trim_en 0 fuse_switch
Sfuse0 code0 fuse0 trim_en 0 fuse_switch
Cfuse4 fuse4 0 1p
Cfuse3 fuse3 0 1p
Cfuse2 fuse2 0 1p
Cfuse1 fuse1 0 1p
Cfuse0 fuse0 0 1p
.model fuse_switch sw vt=0.8 vh=0 ron=10k roff=1e15

* power-down for 30 us after the handover
Vpd pd_source 0 pwl(0 0 190u 0 190.01u {vdd} 220u {vdd} 220.01u 0)
Rpd pd_source pd 50

Xdut vin 0 vout vref vtrim pd clk trim_en rst_n fuse4 fuse3 fuse2 fuse1 fuse0
+ code4 code3 code2 code1 code0 done pgood babreg

* rail decoupling, 100 pF of MIM
Xrail1 vout 0 sky130_fd_pr__cap_mim_m3_1 w=111.65 l=111.65
Xrail2 vout 0 sky130_fd_pr__cap_mim_m3_1 w=111.65 l=111.65
Xrail3 vout 0 sky130_fd_pr__cap_mim_m3_1 w=111.65 l=111.65
Xrail4 vout 0 sky130_fd_pr__cap_mim_m3_1 w=111.65 l=111.65

* load: 100 uA resistive through power-up, 1 mA for the search and the
* handover, 100 uA through the power-down and the wake-up, then 10 mA, 100 uA
* and back to 1 mA
* An ideal current load would pull an unpowered rail far below ground, so the
* current part of the load is off while VIN is low and while PD is high.
Rload vout 0 15k
Iload vout 0 pwl(0 0 55u 0 55.5u 0.9m 185u 0.9m 185.5u 0 250u 0 250.5u 9.9m 270u 9.9m 270.5u 0 290u 0 290.5u 0.9m 320u 0.9m)

* time-step marks every 0.2 ns from 1.5 ns to 7 ns after each clock edge
* The flip-flops switch about 3 ns into the 5 ns edge. A step that spans
* that moment solves every flip-flop of the counter at once, so one can
* take its neighbour's new state and the count skips. Across a falling edge
* such a step let a flip-flop toggle at ss. Each corner of a mark is a
* breakpoint, so the step stays short there only.
Vmark_clk0 mark_clk0 0 pulse(0 1 2.5015u 0.2n 0.2n 0.2n 2.5u 60)
Rmark_clk0 mark_clk0 0 1k
Vmark_clk1 mark_clk1 0 pulse(0 1 2.5023u 0.2n 0.2n 0.2n 2.5u 60)
Rmark_clk1 mark_clk1 0 1k
Vmark_clk2 mark_clk2 0 pulse(0 1 2.5031u 0.2n 0.2n 0.2n 2.5u 60)
Rmark_clk2 mark_clk2 0 1k
Vmark_clk3 mark_clk3 0 pulse(0 1 2.5039u 0.2n 0.2n 0.2n 2.5u 60)
Rmark_clk3 mark_clk3 0 1k
Vmark_clk4 mark_clk4 0 pulse(0 1 2.5047u 0.2n 0.2n 0.2n 2.5u 60)
Rmark_clk4 mark_clk4 0 1k
Vmark_clk5 mark_clk5 0 pulse(0 1 2.5055u 0.2n 0.2n 0.2n 2.5u 60)
Rmark_clk5 mark_clk5 0 1k
Vmark_clk6 mark_clk6 0 pulse(0 1 2.5063u 0.2n 0.2n 0.2n 2.5u 60)
Rmark_clk6 mark_clk6 0 1k

* time-step marks through the first microsecond of each load edge
* The enhancer rings for the first 50 ns of an edge, which 100 ns steps miss.
* Each mark is a breakpoint, so the step stays near 2 ns there only.
Vmark_rise mark_rise 0 pulse(0 1 250u 2n 2n 2n 8n 125)
Rmark_rise mark_rise 0 1k
Vmark_fall mark_fall 0 pulse(0 1 270u 2n 2n 2n 8n 125)
Rmark_fall mark_fall 0 1k

.control
set num_threads=1
save vout vref vtrim done code4 code3 code2 code1 code0 trim_en pd pgood vin
tran 10n 320u 0 100n

* search result, read before the handover
meas tran done_at when v(done)=0.9 rise=1
meas tran vout_searched avg v(vout) from=145u to=150u
meas tran bit4 find v(code4) at=150u
meas tran bit3 find v(code3) at=150u
meas tran bit2 find v(code2) at=150u
meas tran bit1 find v(code1) at=150u
meas tran bit0 find v(code0) at=150u
let code = -16*(bit4 gt 0.9) + 8*(bit3 gt 0.9) + 4*(bit2 gt 0.9) + 2*(bit1 gt 0.9) + (bit0 gt 0.9)

* code that the search must reach: the lowest k whose VOUT stays at or below the target
* The nominal code gives 1.5 V at a 0.9 V reference, and each step is 0.375 %.
meas tran reference avg v(vref) from=100u to=150u
meas tran target avg v(vtrim) from=100u to=150u
let nominal = 1.5*reference/0.9
let expected = ceil((1 - target/nominal)/0.00375)
let code_error = abs(code - expected)

* after the handover to the fuses, and after the wake-up
meas tran vout_fused avg v(vout) from=175u to=185u
meas tran vout_off max v(vout) from=210u to=220u
meas tran vout_light avg v(vout) from=245u to=250u
meas tran vout_low min v(vout) from=250u to=270u
meas tran vout_final avg v(vout) from=310u to=320u

let done_us = 1e6*(done_at - 70u)
let search_error = 100*abs(vout_searched - 1.5)/1.5
let handover_mv = 1000*abs(vout_fused - vout_searched)
let undershoot = 1000*(vout_light - vout_low)
let error = 100*abs(vout_final - 1.5)/1.5
let off_mv = 1000*vout_off

* power-good through the wake-up, and its level before the load step
* A PGOOD that never rises after PD falls reads the whole 30 us to the step.
meas tran supply avg v(vin) from=240u to=250u
let pg_up = (v(pgood) gt 0.5*supply) * (time ge 220u) * (time le 250u)
let pg_rise = vecmin(pg_up*time + (1 - pg_up)*250u)
let pg_wake_us = 1e6*(pg_rise - 220u)
meas tran pg_before min v(pgood) from=245u to=250u
let pg_before_pct = 100*pg_before/supply

echo "done_us = $&done_us"
echo "trim_code = $&code"
echo "expected_code = $&expected"
echo "code_error = $&code_error"
echo "search_error_pct = $&search_error"
echo "handover_mv = $&handover_mv"
echo "undershoot_mv = $&undershoot"
echo "vout_error_pct = $&error"
echo "powered_down_mv = $&off_mv"
echo "pg_wake_us = $&pg_wake_us"
echo "pg_before_step_pct = $&pg_before_pct"
.endc
.end
