babreg trim search at 1 mA with a reference error

.include cells/babreg.spice

* the sparse solver, several times faster on the logic's cells
* Integrate with Gear, as the comparator bench does. With the default
* trapezoidal rule the comparator decided against a VOUT 0.12 mV above the
* target at ff with VREF 4 % low, and the search ended one code low.
.option klu method=gear trtol=1

* supply, reference off by ref_error, tester target half a step high
Vin vin_source 0 {vdd}
Rin vin_source vin 0.2
Vref vref_source 0 {vref*(1 + ref_error)}
Rref vref_source vref 100
Vtrim vtarget_source 0 {vtarget*1.001875}
Rtrim vtarget_source vtrim 1k
Cpad vtrim 0 2p

* tester: 200 kHz clock, search enabled, reset released at 10 us
Vclk clk_source 0 pulse(0 {vdd} 2.5u 5n 5n 2.495u 5u)
Rclk clk_source clk 50
Cclk clk 0 1p
Ven trim_en 0 {vdd}
Vrst rst_source 0 pwl(0 0 10u 0 10.005u {vdd})
Rrst rst_source rst_n 50
Vfuse fuse 0 0

* time-step marks every 0.2 ns from 1.5 ns to 7 ns after each clock edge
* The flip-flops switch about 3 ns into the 5 ns edge. A step that spans
* that moment solves every flip-flop of the counter at once, so one can
* take its neighbour's new state and the count skips. Across a falling edge
* such a step let a flip-flop toggle at ss. Each corner of a mark is a
* breakpoint, so the step stays short there only.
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
save vout vref vtrim done code4 code3 code2 code1 code0
tran 10n 85u 0 100n

* before the search, at the nominal code
meas tran vout_untrimmed avg v(vout) from=5u to=10u
let untrimmed = 100*abs(vout_untrimmed - 1.5)/1.5

* after the search
meas tran done_at when v(done)=0.9 rise=1
meas tran vout_trimmed avg v(vout) from=78u to=85u
let error = 100*abs(vout_trimmed - 1.5)/1.5

* fused code k, two's complement
meas tran bit4 find v(code4) at=80u
meas tran bit3 find v(code3) at=80u
meas tran bit2 find v(code2) at=80u
meas tran bit1 find v(code1) at=80u
meas tran bit0 find v(code0) at=80u
let code = -16*(bit4 gt 0.9) + 8*(bit3 gt 0.9) + 4*(bit2 gt 0.9) + 2*(bit1 gt 0.9) + (bit0 gt 0.9)
let done_us = 1e6*(done_at - 10u)

* code that the search must reach: the lowest k whose VOUT stays at or below the target
* The nominal code gives 1.5 V at a 0.9 V reference, and each step is 0.375 %.
meas tran reference avg v(vref) from=40u to=80u
meas tran target avg v(vtrim) from=40u to=80u
let nominal = 1.5*reference/0.9
let expected = ceil((1 - target/nominal)/0.00375)
let code_error = abs(code - expected)

echo "vout_error_pct = $&error"
echo "untrimmed_error_pct = $&untrimmed"
echo "trim_code = $&code"
echo "done_us = $&done_us"
echo "expected_code = $&expected"
echo "code_error = $&code_error"
.endc
.end
