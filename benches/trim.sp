babreg trim search at 1 mA with a reference error

.include cells/babreg.spice
.model babreg_trim_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/babreg_trim.vvp"] delay=300p

* supply, reference off by ref_error, tester target half a step high
Vin vin_source 0 {vdd}
Rin vin_source vin 0.2
Vref vref_source 0 {vref*(1 + ref_error)}
Rref vref_source vref 100
Vtrim vtarget_source 0 {vtarget*1.001875}
Rtrim vtarget_source vtrim 1k
Cpad vtrim 0 2p

* tester: 200 kHz clock, search enabled, reset released at 20 us
Vclk clk_source 0 pulse(0 {vdd} 2.5u 5n 5n 2.495u 5u)
Rclk clk_source clk 50
Cclk clk 0 1p
Ven trim_en 0 {vdd}
Vrst rst_source 0 pwl(0 0 20u 0 20.005u {vdd})
Rrst rst_source rst_n 50
Vfuse fuse 0 0

Xdut vin 0 vout vref vtrim 0 clk trim_en rst_n fuse fuse fuse fuse fuse
+ code4 code3 code2 code1 code0 done babreg

* rail decoupling, 100 pF of MIM
Xrail1 vout 0 sky130_fd_pr__cap_mim_m3_1 w=111.65 l=111.65
Xrail2 vout 0 sky130_fd_pr__cap_mim_m3_1 w=111.65 l=111.65
Xrail3 vout 0 sky130_fd_pr__cap_mim_m3_1 w=111.65 l=111.65
Xrail4 vout 0 sky130_fd_pr__cap_mim_m3_1 w=111.65 l=111.65

Iload vout 0 1m

.control
set num_threads=1
save vout done code4 code3 code2 code1 code0
tran 10n 110u 0 100n

* before the search, at the nominal code
meas tran vout_untrimmed avg v(vout) from=15u to=20u
let untrimmed = 100*abs(vout_untrimmed - 1.5)/1.5

* after the search
meas tran done_at when v(done)=0.9 rise=1
meas tran vout_trimmed avg v(vout) from=100u to=110u
let error = 100*abs(vout_trimmed - 1.5)/1.5

* fused code k, two's complement
meas tran bit4 find v(code4) at=105u
meas tran bit3 find v(code3) at=105u
meas tran bit2 find v(code2) at=105u
meas tran bit1 find v(code1) at=105u
meas tran bit0 find v(code0) at=105u
let code = -16*(bit4 gt 0.9) + 8*(bit3 gt 0.9) + 4*(bit2 gt 0.9) + 2*(bit1 gt 0.9) + (bit0 gt 0.9)
let done_us = 1e6*done_at

echo "vout_error_pct = $&error"
echo "untrimmed_error_pct = $&untrimmed"
echo "trim_code = $&code"
echo "done_us = $&done_us"
.endc
.end
