babreg power-good current, thresholds and reference taps

* supply ramped once and then held, reference at its value
Vin vin 0 pwl(0 0 10u {vdd})
Vblock vin vin_block 0
Vref vref 0 {vref}

* bias and reference divider as in the macro, awake
Xbias vin 0 vin vin ib_pg 0 vin babreg_bias
Xrefdiv vref 0 vr1 vr2 vpg babreg_refdiv

* VFB as a fraction of VR1: regulated until 50 us, down to 85 % by 150 us, back by 250 us,
* then a step to 85 % at 255 us for the deglitch time
Vscale scale 0 pwl(0 1 50u 1 150u 0.85 250u 1 255u 1 255.001u 0.85)
Bfb vfb 0 v = v(vr1)*v(scale)

Xdut vin_block 0 vfb vpg vr1 ib_pg 0 vin_block pgood babreg_pgood

* second block for the reference detector's offset: VR1 swept up from VPG
Xbias_detector vin 0 vin vin ib_detector 0 vin babreg_bias
Vpg_fixed vpg_fixed 0 0.69
Vstep step 0 pwl(0 0 50u 0 150u 80m)
Bvr1 vr1_swept 0 v = v(vpg_fixed) + v(step)
Xdetector vin 0 vr1_swept vpg_fixed vr1_swept ib_detector 0 vin pgood_detector babreg_pgood

.control
set num_threads=1
save vin vref vr1 vr2 scale pgood i(Vblock) xdut.gbad step xdetector.rbad xdetector.vr1s
tran 20n 265u 0 200n

* supply and reference once running
meas tran supply avg v(vin) from=40u to=50u
meas tran reference avg v(vref) from=40u to=50u

* block current at the regulated operating point
meas tran block_supply avg i(Vblock) from=40u to=50u
meas tran pgood_level avg v(pgood) from=40u to=50u
let current = 1e6*block_supply
let good_pct = 100*pgood_level/supply

* reference taps against their designed ratios
meas tran vr1_level avg v(vr1) from=40u to=50u
meas tran vr2_level avg v(vr2) from=40u to=50u
let vr1_error = abs(vr1_level/reference - 25/30)
let vr2_error = abs(vr2_level/reference - 1)
let tap_error = vr1_error
if vr2_error gt tap_error
  let tap_error = vr2_error
end

* comparator thresholds as a share of VR1, read on its second stage
meas tran fall_time when v(xdut.gbad)=supply/2 rise=1 from=50u
meas tran rise_time when v(xdut.gbad)=supply/2 fall=1 from=150u
meas tran fall_scale find v(scale) at=fall_time
meas tran rise_scale find v(scale) at=rise_time
let fall_pct = 100*fall_scale
let rise_pct = 100*rise_scale

* deglitch: time from the step below the fall threshold to PGOOD low
meas tran pg_fell when v(pgood)=supply/2 fall=1 from=255u
let deglitch = 1e6*(pg_fell - 255.001u)

* detector offset, and what is left of the 8 % window with VREF 4 % low
meas tran settle_time when v(xdetector.rbad)=supply/2 fall=1 from=50u
meas tran settle_vr1s find v(xdetector.vr1s) at=settle_time
let detector_offset = 1e3*(settle_vr1s - 0.69)
let detector_margin = 1e3*0.08*0.864*25/30 - detector_offset

echo "pg_current_ua = $&current"
echo "pg_regulated_pct = $&good_pct"
echo "refdiv_tap_ratio = $&tap_error"
echo "pg_rise_threshold_pct = $&rise_pct"
echo "pg_deglitch_us = $&deglitch"
echo "pg_fall_threshold_pct = $&fall_pct"
echo "pg_detector_offset_mv = $&detector_offset"
echo "pg_detector_margin_mv = $&detector_margin"
.endc
.end
