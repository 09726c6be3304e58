babreg supply rejection at 10 mA

.include cells/babreg.spice

* supply with the ripple, and reference
Vin vin_source 0 dc {vdd} ac 1
Rin vin_source vin 0.2
Vref vref_source 0 {vref}
Rref vref_source vref 100
Vtrim vtrim 0 {vtarget*1.001875}

* macro at the nominal code, comparator idle
Xdut vin 0 vout vref vtrim 0 0 vin vin vin vin 0 cmp pd_logic pgood babreg_analog

* rail decoupling, 100 pF of MIM
Xrail1 vout 0 sky130_fd_pr__cap_mim_m3_1 w=111.65 l=111.65
Xrail2 vout 0 sky130_fd_pr__cap_mim_m3_1 w=111.65 l=111.65
Xrail3 vout 0 sky130_fd_pr__cap_mim_m3_1 w=111.65 l=111.65
Xrail4 vout 0 sky130_fd_pr__cap_mim_m3_1 w=111.65 l=111.65

Iload vout 0 10m

.control
set num_threads=1
ac dec 20 100 10Meg
let rejection = -db(v(vout))
meas ac psrr_1k find rejection at=1k
meas ac psrr_100k find rejection at=100k
echo "psrr_db = $&psrr_1k"
.endc
.end
