* babreg pass device
.subckt babreg_pass VIN VSS GATE VOUT PD

* pass transistor
XMP drain gate_int source VIN sky130_fd_pr__pfet_01v8 w=1000 l=0.15 nf=200
+ ad=145 as=146.45 pd=1058 ps=1068.58 $ 20 mA at a 0.4 V gate with 200 mV dropout at ss, -20 C, 1.7 V

* power-down discharge
XMD VOUT PD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 300 ohm, VOUT near 10 mV against the pass device's 32 uA at ff, 85 C

* estimated wire loads
* The plain R and C below stand in for the straps until the layout exists.
* The capacitors return to VIN, the n-well under the array.
Rsource VIN source 0.15 $ source strap
Rdrain drain VOUT 0.15 $ drain strap
Rgate GATE gate_int 20 $ gate feed across the finger array
Cgate gate_int VIN 50f $ gate wire
Cdrain drain VIN 100f $ drain wire
.ends babreg_pass
