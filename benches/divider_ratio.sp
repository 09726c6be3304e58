babreg divider tap ratios

.include cells/babreg_divider.spice

* drive the supply, the rail and the code pins at the nominal code
Vin vin 0 {vdd}
Vout vout 0 1.5
Vd4 d4 0 0
Vd3 d3 0 {vdd}
Vd2 d2 0 {vdd}
Vd1 d1 0 {vdd}
Vd0 d0 0 {vdd}

Xdut vin 0 vout vfb vfb1 d4 d3 d2 d1 d0 babreg_divider

.control
set num_threads=1
op

* compare every tap with its designed ratio
* Bank A is designed at 0.5 / (1 - 0.00375 (15 - k)) and bank B at 1.2 times that.
let worst = 0
set worst_tap = none
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let design = 0.5 / (1 - 0.00375 * (15 - $k))
  let error_a = abs(v(xdut.ta$k) / v(vout) / design - 1)
  let error_b = abs(v(xdut.tb$k) / v(vout) / (1.2 * design) - 1)
  if error_a > worst
    let worst = error_a
    set worst_tap = ta$k
  end
  if error_b > worst
    let worst = error_b
    set worst_tap = tb$k
  end
end

echo "worst tap $worst_tap"
echo "ratio_error = $&worst"
.endc
.end
