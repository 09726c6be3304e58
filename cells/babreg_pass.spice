* babreg pass device
.subckt babreg_pass VIN VSS GATE VOUT PD

* pass transistor
XMP VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8 w=1000 l=0.15 nf=200
+ ad=165 as=166.45 pd=1066 ps=1076.58 $ 20 mA at a 0.4 V gate with 200 mV dropout at ss, -20 C, 1.7 V

* power-down discharge
XMD VOUT PD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 300 ohm, VOUT near 10 mV against the pass device's 32 uA at ff, 85 C
.ends babreg_pass
