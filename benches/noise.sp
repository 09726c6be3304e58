babreg output noise at 1 mA

.include cells/babreg.spice

* supply and reference, both noiseless
Vin vin_source 0 {vdd}
Rin vin_source vin 0.2 noisy=0
Vref vref_source 0 dc {vref} ac 1
Rref vref_source vref 100 noisy=0
Vtrim vtrim 0 {vtarget*1.001875}

* macro at the nominal code, comparator idle
Xdut vin 0 vout vref vtrim 0 0 vin vin vin vin 0 cmp pd_logic pgood babreg_analog

* rail decoupling, 100 pF of MIM
Xrail1 vout 0 sky130_fd_pr__cap_mim_m3_1 w=111.65 l=111.65
Xrail2 vout 0 sky130_fd_pr__cap_mim_m3_1 w=111.65 l=111.65
Xrail3 vout 0 sky130_fd_pr__cap_mim_m3_1 w=111.65 l=111.65
Xrail4 vout 0 sky130_fd_pr__cap_mim_m3_1 w=111.65 l=111.65

Iload vout 0 1m

.control
set num_threads=1
noise v(vout) Vref dec 20 10 100k
setplot noise2
let vn = 1e6*onoise_total
echo "vn_uvrms = $&vn"
.endc
.end
