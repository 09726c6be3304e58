babreg trim logic held in reset from power-up

.include cells/babreg.spice

* the sparse solver, several times faster on the logic's cells
.option klu

* supply steady from the operating point, reference at its value
Vin vin_source 0 {vdd}
Rin vin_source vin 0.2
Vref vref_source 0 {vref}
Rref vref_source vref 100
Vtrim vtarget_source 0 {vtarget*1.001875}
Rtrim vtarget_source vtrim 1k
Cpad vtrim 0 2p

* tester: clock running and TRIM_EN high, RST_N held low throughout, fuses unblown
* The flip-flops start in whatever state the operating point leaves them,
* and only the held reset may decide the code.
Vclk clk_source 0 pulse(0 {vdd} 2.5u 5n 5n 2.495u 5u)
Rclk clk_source clk 50
Cclk clk 0 1p
Ven trim_en 0 {vdd}
Vrst rst_n 0 0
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

Xdut vin 0 vout vref vtrim 0 clk trim_en rst_n fuse fuse fuse fuse fuse
+ code4 code3 code2 code1 code0 done pgood babreg

* rail decoupling, 100 pF of MIM
Xrail1 vout 0 sky130_fd_pr__cap_mim_m3_1 w=111.65 l=111.65
Xrail2 vout 0 sky130_fd_pr__cap_mim_m3_1 w=111.65 l=111.65
Xrail3 vout 0 sky130_fd_pr__cap_mim_m3_1 w=111.65 l=111.65
Xrail4 vout 0 sky130_fd_pr__cap_mim_m3_1 w=111.65 l=111.65

Iload vout 0 1m

.control
set num_threads=1
save vout vref done code4 code3 code2 code1 code0
tran 10n 30u 0 100n

* code read on the pins, TRIM_DONE and the rail at the fused code
meas tran bit4 find v(code4) at=28u
meas tran bit3 find v(code3) at=28u
meas tran bit2 find v(code2) at=28u
meas tran bit1 find v(code1) at=28u
meas tran bit0 find v(code0) at=28u
let code = -16*(bit4 gt 0.9) + 8*(bit3 gt 0.9) + 4*(bit2 gt 0.9) + 2*(bit1 gt 0.9) + (bit0 gt 0.9)
meas tran done_high max v(done) from=1u to=30u
meas tran vout_held avg v(vout) from=20u to=30u
meas tran reference avg v(vref) from=20u to=30u
let nominal = 1.5*reference/0.9
let error = 100*abs(vout_held - nominal)/nominal

echo "held_code = $&code"
echo "held_done_v = $&done_high"
echo "held_error_pct = $&error"
.endc
.end
