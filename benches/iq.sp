babreg quiescent current at 100 uA

.include cells/babreg.spice

* the sparse solver, faster on the whole macro
.option klu

* supply ramped from zero in 10 us, and reference
* A run that starts from the operating point at full supply leaves the
* comparator's NAND latch at its metastable point, where it draws about
* 25 uA that a real power-up never leaves it in.
Vin vin_source 0 pwl(0 0 10u {vdd})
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

* 100 uA once the rail is up, so that the ramp does not pull it below ground
Iload vout 0 pwl(0 0 15u 0 15.5u 100u)

.control
set num_threads=1
save vout i(Vin)
tran 10n 80u 0 100n

* supply current less the load, once settled
meas tran supply avg i(Vin) from=60u to=80u
let iq = -1e6*supply - 100
meas tran vout_max max v(vout) from=60u to=80u
meas tran vout_min min v(vout) from=60u to=80u
let ripple = 1000*(vout_max - vout_min)

echo "iq_ua = $&iq"
echo "ripple_mv = $&ripple"
.endc
.end
