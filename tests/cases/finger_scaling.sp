multi-finger kit devices against their single-finger units

* nfet w=2 unit against w=8 nf=4, at 0.65 V gate and drain
Vg g 0 0.65
Vd d 0 0.65
Vd4 d4 0 0.65
Xunit d g 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2
Xfour d4 g 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 nf=4

* pass device: one 5 um finger against the 200 fingers, 0.4 V gate, 200 mV dropout
Vin vin 0 1.7
Vpg pg 0 0.4
Vpd pd 0 1.5
Vpd200 pd200 0 1.5
Xfinger pd pg vin vin sky130_fd_pr__pfet_01v8 w=5 l=0.15
Xpass pd200 pg vin vin sky130_fd_pr__pfet_01v8 w=1000 l=0.15 nf=200

.control
set num_threads=1
op
let nfet_ratio = i(Vd4)/i(Vd)
let pass_ratio = i(Vpd200)/i(Vpd)
echo "nfet_ratio = $&nfet_ratio"
echo "pass_ratio = $&pass_ratio"
.endc
.end
