babreg current limit with VOUT forced

.include cells/babreg.spice

* supply and reference
Vin vin_source 0 {vdd}
Rin vin_source vin 0.2
Vref vref_source 0 {vref}
Rref vref_source vref 100
Vtrim vtrim 0 {vtarget*1.001875}

* macro at the nominal code, comparator idle
Xdut vin 0 vout vref vtrim 0 0 vin vin vin vin 0 cmp pd_logic pgood babreg_analog

* VOUT held 5 % below its target, where the amplifier drives GATE to its floor
* and the limit alone sets the current
Vforce vout 0 {0.95*vtarget*vref/0.9}

.control
set num_threads=1

* trip at regulation
op
let trip = 1e3*i(Vforce)
echo "limit_trip_ma = $&trip"

* held current at the bottom of the foldback
alter Vforce dc = 0
op
let held = 1e3*i(Vforce)
echo "limit_fold_ma = $&held"
.endc
.end
