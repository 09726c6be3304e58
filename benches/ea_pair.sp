babreg error amplifier headroom in the closed loop

* The figures are DC operating points, which a capacitance-only extraction
* leaves unchanged, so the amplifier and enhancer are included as schematics
* and their devices are probed.
.include cells/babreg_ea.spice
.include cells/babreg_sre.spice

* supply, reference and the light load that puts GATE at the top of its range
.param iload=100u
Vin vin_source 0 {vdd}
Rin vin_source vin 0.2
Vref vref_source 0 {vref}
Rref vref_source vref 100
Iload vout 0 {iload}

* regulator at the nominal code
Xbias vin 0 ib_ea ib_sre ib_pg 0 vin babreg_bias
Xrefdiv vref 0 vr1 vr2 vpg babreg_refdiv
Xea vin 0 vfb vr1 gate ib_ea 0 vin babreg_ea
Xsre vin 0 vout gate vr2 vfb1 ib_sre 0 vin babreg_sre
Xpass vin 0 gate vout 0 babreg_pass
Xdivider vin 0 vout vfb vfb1 0 vin vin vin vin babreg_divider
Xilim vin 0 gate vout vref 0 vin babreg_ilim
Xpgood vin 0 vfb vpg vr1 ib_pg 0 vin pgood babreg_pgood

.control
set num_threads=1
op

* pair drain-source voltage above saturation, worse side
let pair1 = abs(@m.xea.xm1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xea.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let pair2 = abs(@m.xea.xm2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xea.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let pair = 1000 * pair1
if pair2 < pair1
  let pair = 1000 * pair2
end

* output source and its cascode at this GATE
let source8 = abs(@m.xea.xm8a.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xea.xm8a.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let cascode8 = abs(@m.xea.xm8c.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xea.xm8c.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let output = 1000 * source8
if cascode8 < source8
  let output = 1000 * cascode8
end

* bias diode XMBB and its cascode XMB, the worse of the two
let diode = abs(@m.xea.xmbb.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xea.xmbb.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let cascode = abs(@m.xea.xmb.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xea.xmb.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let bias = 1000 * diode
if cascode < diode
  let bias = 1000 * cascode
end

* tail source and cascode together
let tail = v(vin) - v(xea.tail)
let gate_headroom = v(vin) - v(gate)
let vout = v(vout)
echo "vout_v = $&vout"
echo "gate_headroom_v = $&gate_headroom"
echo "pair_margin_mv = $&pair"
echo "output_margin_mv = $&output"
echo "tail_headroom_v = $&tail"
echo "bias_margin_mv = $&bias"
.endc
.end
