* enhancer with known margins: 30 mV down, 25 mV up
* VH rests at 0.64 V behind a 1 us high-pass; the outputs pass 1 uA at
* VH = 0.61 V (sink) and 0.665 V (source). XM10 and XM8 stay off.
.subckt babreg_sre VIN VSS VOUT GATE VR2 VFB1 IB PD PDB
Vrest rest VSS 0.64
Rhp rest VH 1Meg
Chp VOUT VH 1p
Bdown GATE VSS i = 1e-4*max(0, 0.62 - v(VH))
Bup VIN GATE i = 2e-4*max(0, v(VH) - 0.66)
Rib IB VIN 100k
XM10 GATE VSS VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.25
XM8 GATE VIN VIN VIN sky130_fd_pr__pfet_01v8 w=40 l=0.25 nf=4
.ends
