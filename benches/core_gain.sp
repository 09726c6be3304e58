babreg error amplifier DC gain on the core alone

.include cells/babreg_core.spice

* supply, references and the load through the pass device
.param iload=10m
Vin vin 0 {vdd}
Vvr1 vr1 0 dc {vref*5/6} ac 1
Vvr2 vr2 0 {vref}
XMP out gate vin vin sky130_fd_pr__pfet_01v8 w=1000 l=0.15 nf=200
+ ad=145 as=146.45 pd=1058 ps=1068.58
Iload out 0 {iload}
Xrail1 out 0 sky130_fd_pr__cap_mim_m3_1 w=111.65 l=111.65
Xrail2 out 0 sky130_fd_pr__cap_mim_m3_1 w=111.65 l=111.65
Xrail3 out 0 sky130_fd_pr__cap_mim_m3_1 w=111.65 l=111.65
Xrail4 out 0 sky130_fd_pr__cap_mim_m3_1 w=111.65 l=111.65

* bias currents sunk by NMOS copies, as the bias cell's outputs do
Iref vin ng 2u
XMref ng ng 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMea1 ib_ea ng 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMea2 ib_ea ng 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMsre ib_sre ng 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* feedback through a very slow filter sets the DC point and opens the loop in AC
Rfilter out outf 1G
Cfilter outf 0 1
Efb vfb 0 outf 0 0.5
Efb1 vfb1 0 outf 0 0.6

Xcore vin 0 gate out vr1 vfb vr2 vfb1 ib_ea ib_sre 0 vin babreg_core

.control
set num_threads=1
op
let vgate = v(gate)
let vout = v(out)
echo "gate_v = $&vgate"
echo "out_v = $&vout"
ac lin 1 1 1
let gain = abs(v(gate)) / abs(v(vr1))
let ea_gain = gain
echo "ea_gain = $&ea_gain"
.endc

.end
