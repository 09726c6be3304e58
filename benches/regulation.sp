babreg line and load regulation at the nominal code

.include cells/babreg.spice

* supply and reference
Vin vin_source 0 {vdd}
Rin vin_source vin 0.2
Vref vref_source 0 {vref}
Rref vref_source vref 100
Vtrim vtrim 0 {vtarget*1.001875}

* macro at the nominal code, comparator idle
Xdut vin 0 vout vref vtrim 0 0 vin vin vin vin 0 cmp pd_logic pgood babreg_analog

Iload vout 0 1m

.control
set num_threads=1

* reference point: 1 mA at the corner supply
op
let nominal = v(vout)
echo "vout_1ma_v = $&nominal"

* sweep the supply at its ends and middle at each load
alter Iload dc = 100u
dc Vin 1.7 1.98 0.14
let departure = vecmax(abs(v(vout) - op1.nominal))
alter Iload dc = 1m
dc Vin 1.7 1.98 0.14
let departure = vecmax(abs(v(vout) - op1.nominal))
alter Iload dc = 10m
dc Vin 1.7 1.98 0.14
let departure = vecmax(abs(v(vout) - op1.nominal))

* pick the worst
let worst = dc1.departure
if dc2.departure > worst
  let worst = dc2.departure
end
if dc3.departure > worst
  let worst = dc3.departure
end
let nominal = op1.nominal
let deviation = 100*worst/nominal
echo "deviation_pct = $&deviation"
.endc
.end
