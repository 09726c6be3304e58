babreg error amplifier output swing on the core

.include cells/babreg_core.spice

* supply, references, and VOUT held at 1.5 V
* With the feedback taps held, a 20 mV input overdrive drives GATE to the
* ends of the amplifier's range.
Vin vin 0 {vdd}
Vfb vfb 0 {vref*5/6}
Vvr1 vr1 vfb 0
Vvr2 vr2 0 {vref}
Vfb1 vfb1 0 {vref}
Vout out 0 1.5
XMP out gate vin vin sky130_fd_pr__pfet_01v8 w=1000 l=0.15 nf=200
+ ad=145 as=146.45 pd=1058 ps=1068.58

* bias currents sunk by NMOS copies, as the bias cell's outputs do
Iref vin ng 2u
XMref ng ng 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMea1 ib_ea ng 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMea2 ib_ea ng 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMsre ib_sre ng 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

Xcore vin 0 gate out vr1 vfb vr2 vfb1 ib_ea ib_sre 0 vin babreg_core

.control
set num_threads=1
dc Vvr1 -0.02 0.02 0.001
meas dc gate_top max v(gate)
meas dc supply max v(vin)
meas dc gate_bottom min v(gate)
let headroom = supply - gate_top
echo "gate_headroom_v = $&headroom"
echo "gate_low_v = $&gate_bottom"
.endc
.end
