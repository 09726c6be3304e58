babreg power-down in the middle of a trim search

.include cells/babreg.spice

* the sparse solver, several times faster on the logic's cells
.option klu

* supply steady, reference 4 % low, tester target half a step high
Vin vin_source 0 {vdd}
Rin vin_source vin 0.2
Vref vref_source 0 {vref*0.96}
Rref vref_source vref 100
Vtrim vtarget_source 0 {vtarget*1.001875}
Rtrim vtarget_source vtrim 1k
Cpad vtrim 0 2p

* tester: reset released at 10 us, a search from 22.5 us, PD high from 40 us
* to 45 us, TRIM_EN low from 70 us to 80 us to start a new search
Vclk clk_source 0 pulse(0 {vdd} 2.5u 5n 5n 2.495u 5u)
Rclk clk_source clk 50
Cclk clk 0 1p
Ven en_source 0 pwl(0 {vdd} 70u {vdd} 70.005u 0 80u 0 80.005u {vdd})
Ren en_source trim_en 50
Vrst rst_source 0 pwl(0 0 10u 0 10.005u {vdd})
Rrst rst_source rst_n 50
Vpd pd_source 0 pwl(0 0 40u 0 40.01u {vdd} 45u {vdd} 45.01u 0)
Rpd pd_source pd 50
Vfuse fuse 0 0

* time-step marks every 0.2 ns from 1.5 ns to 7 ns after each clock edge
* The flip-flops switch about 3 ns into the 5 ns edge, and a step across
* that moment lets the counter skip.
Vmark_clk0 mark_clk0 0 pulse(0 1 2.5015u 0.2n 0.2n 0.2n 2.5u)
Rmark_clk0 mark_clk0 0 1k
Vmark_clk1 mark_clk1 0 pulse(0 1 2.5023u 0.2n 0.2n 0.2n 2.5u)
Rmark_clk1 mark_clk1 0 1k
Vmark_clk2 mark_clk2 0 pulse(0 1 2.5031u 0.2n 0.2n 0.2n 2.5u)
Rmark_clk2 mark_clk2 0 1k
Vmark_clk3 mark_clk3 0 pulse(0 1 2.5039u 0.2n 0.2n 0.2n 2.5u)
Rmark_clk3 mark_clk3 0 1k
Vmark_clk4 mark_clk4 0 pulse(0 1 2.5047u 0.2n 0.2n 0.2n 2.5u)
Rmark_clk4 mark_clk4 0 1k
Vmark_clk5 mark_clk5 0 pulse(0 1 2.5055u 0.2n 0.2n 0.2n 2.5u)
Rmark_clk5 mark_clk5 0 1k
Vmark_clk6 mark_clk6 0 pulse(0 1 2.5063u 0.2n 0.2n 0.2n 2.5u)
Rmark_clk6 mark_clk6 0 1k

Xdut vin 0 vout vref vtrim pd clk trim_en rst_n fuse fuse fuse fuse fuse
+ code4 code3 code2 code1 code0 done pgood babreg

* rail decoupling, 100 pF of MIM
Xrail1 vout 0 sky130_fd_pr__cap_mim_m3_1 w=111.65 l=111.65
Xrail2 vout 0 sky130_fd_pr__cap_mim_m3_1 w=111.65 l=111.65
Xrail3 vout 0 sky130_fd_pr__cap_mim_m3_1 w=111.65 l=111.65
Xrail4 vout 0 sky130_fd_pr__cap_mim_m3_1 w=111.65 l=111.65

* 1 mA, resistive so that the discharged rail is not pulled below ground
Rload vout 0 1.5k

.control
set num_threads=1
save vout vref vtrim done code4 code3 code2 code1 code0
tran 10n 150u 0 100n

* held after the power-down: TRIM_DONE low, the pins at k = 0, the rail at the fused code
meas tran done_held max v(done) from=45u to=90u
meas tran held4 find v(code4) at=65u
meas tran held3 find v(code3) at=65u
meas tran held2 find v(code2) at=65u
meas tran held1 find v(code1) at=65u
meas tran held0 find v(code0) at=65u
let held_code = -16*(held4 gt 0.9) + 8*(held3 gt 0.9) + 4*(held2 gt 0.9) + 2*(held1 gt 0.9) + (held0 gt 0.9)
meas tran vout_held avg v(vout) from=60u to=70u
meas tran reference avg v(vref) from=60u to=70u
let nominal = 1.5*reference/0.9
let held_error = 100*abs(vout_held - nominal)/nominal

* the new search
meas tran done_at when v(done)=0.9 rise=1
let done_us = 1e6*(done_at - 80u)
meas tran bit4 find v(code4) at=148u
meas tran bit3 find v(code3) at=148u
meas tran bit2 find v(code2) at=148u
meas tran bit1 find v(code1) at=148u
meas tran bit0 find v(code0) at=148u
let code = -16*(bit4 gt 0.9) + 8*(bit3 gt 0.9) + 4*(bit2 gt 0.9) + 2*(bit1 gt 0.9) + (bit0 gt 0.9)
meas tran target avg v(vtrim) from=60u to=70u
let expected = ceil((1 - target/nominal)/0.00375)
let code_error = abs(code - expected)
meas tran vout_trimmed avg v(vout) from=145u to=150u
let error = 100*abs(vout_trimmed - 1.5)/1.5

echo "held_done_v = $&done_held"
echo "held_code = $&held_code"
echo "held_error_pct = $&held_error"
echo "done_us = $&done_us"
echo "trim_code = $&code"
echo "expected_code = $&expected"
echo "code_error = $&code_error"
echo "vout_error_pct = $&error"
.endc
.end
