babreg divider switch-path resistance

.include cells/babreg.spice

* supply, rail and code drivers
Vin vin_source 0 {vdd}
Rin vin_source vin 0.2
Vout vout_source 0 1.5
Rout vout_source vout 1
Vd4 d4_source 0 0
Vd3 d3_source 0 {vdd}
Vd2 d2_source 0 {vdd}
Vd1 d1_source 0 {vdd}
Vd0 d0_source 0 {vdd}
Rd4 d4_source d4 1k
Rd3 d3_source d3 1k
Rd2 d2_source d2 1k
Rd1 d1_source d1 1k
Rd0 d0_source d0 1k

Xdut vin 0 vout vfb vfb1 d4 d3 d2 d1 d0 babreg_divider

* test currents into the tree outputs
Ia 0 vfb dc 0
Ib 0 vfb1 dc 0

.csparam supply = {vdd}
.csparam reference = {vref}

.control
set num_threads=1
let worst_a = 0
let worst_b = 0
let failures = 0

* set the rail so that the selected bank A tap sits at VR1 of the shifted reference
* The loop holds the tap at VR1 whatever the code, so the switches see 5/6 of VREF
* (bank A) and VREF (bank B), up to 4 % above nominal.
foreach code 0 15 31
  foreach shift -0.04 0 0.04
    let bit4 = floor($code / 16)
    let bit3 = floor($code / 8) - 2 * floor($code / 16)
    let bit2 = floor($code / 4) - 2 * floor($code / 8)
    let bit1 = floor($code / 2) - 2 * floor($code / 4)
    let bit0 = $code - 2 * floor($code / 2)
    let level4 = bit4 * supply
    let level3 = bit3 * supply
    let level2 = bit2 * supply
    let level1 = bit1 * supply
    let level0 = bit0 * supply
    alter Vd4 dc = $&level4
    alter Vd3 dc = $&level3
    alter Vd2 dc = $&level2
    alter Vd1 dc = $&level1
    alter Vd0 dc = $&level0
    let ratio = 0.5 / (1 - 0.00375 * (15 - $code))
    let rail = 5 * reference * (1 + $shift) / 6 / ratio
    alter Vout dc = $&rail

    * step each test current and take the drop from tap to output
    * A path that cannot be measured keeps the value -1 and voids the run.
    set path_a = -1
    set path_b = -1
    alter Ib dc = 0
    dc Ia -1u 1u 1u
    let drop = v(vfb) - v(xdut.ta$code)
    let path = (drop[2] - drop[0]) / 2u / 1k
    let tap = v(xdut.ta$code)[1]
    set path_a = $&path
    set tap_a = $&tap
    alter Ia dc = 0
    dc Ib -1u 1u 1u
    let drop = v(vfb1) - v(xdut.tb$code)
    let path = (drop[2] - drop[0]) / 2u / 1k
    let tap = v(xdut.tb$code)[1]
    set path_b = $&path
    set tap_b = $&tap
    setplot const
    echo "code $code, reference shift $shift: bank A $path_a kohm at $tap_a V, bank B $path_b kohm at $tap_b V"

    * keep the worst
    if $path_a <= 0
      let failures = failures + 1
    end
    if $path_b <= 0
      let failures = failures + 1
    end
    if $path_a > worst_a
      let worst_a = $path_a
    end
    if $path_b > worst_b
      let worst_b = $path_b
    end
    destroy all
  end
end

* print only a complete set
if failures > 0
  echo "$&failures paths could not be measured, no figure printed"
else
  let worst = worst_a
  if worst_b > worst
    let worst = worst_b
  end
  echo "path_a_kohm = $&worst_a"
  echo "path_b_kohm = $&worst_b"
  echo "path_kohm = $&worst"
end
.endc
.end
