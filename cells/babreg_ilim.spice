* babreg output current limit

.subckt babreg_ilim VIN VSS GATE VOUT VREF PD PDB

* The block has no bias of its own. Its currents come from the sense devices
* on GATE, so it draws a fixed share of the load and nothing in power-down.

* sense devices beside the pass device
XMS sd GATE VIN VIN sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ half a pass finger, about 1/400 of the load into the trip resistor
XMT tail GATE VIN VIN sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ about 1/1300 of the load as the pair's tail
XMTS shift_n GATE VIN VIN sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ copy of XMT for the level shift

* sense drain held at VOUT
* XMA and XMC run at about the same current density, so the sense drain
* follows VOUT and the sense device sees the pass device's drain voltage, in
* triode too.
XMNS shift_n shift_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode of the level shift's current
XMNA vc shift_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1:1 into XMA
XMA vc vc VOUT VIN sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ level shift from VOUT; lvt keeps XMC saturated with the trip node at VREF
XMC ns vc sd VIN sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2.5 times XMA, for the sense current over XMTS's
XRS ns VSS VSS sky130_fd_pr__res_high_po w=0.69 l=24 $ about 12 kohm, VREF across it at about 75 uA sensed, 31 mA to 36 mA of load

* reference with foldback
* Below about 0.5 V of VOUT, XMF pulls the reference a source-gate voltage
* above VOUT, which lowers the trip with VOUT. PDB opens it in power-down, so
* that the discharged rail draws nothing from VREF.
XRF VREF ref VSS sky130_fd_pr__res_high_po w=0.35 l=200 $ about 200 kohm, 2.5 uA from VREF in a short
XMF ref VOUT fold ref sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ lvt in its own well at ref, 0.25 V (ff) to 0.57 V (ss) above VOUT in a short
XMFS fold PDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ opens the clamp in power-down

* comparison pair
* The lower gate takes the tail. The pull-up is the reference side's share
* less the sense side's, so it starts at the pair's balance.
XMP1 sense_share ns tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ PMOS for a folded reference near 0.25 V; lvt and wide, so at ss, 1.7 V the tail stays below VIN by about the pass device's drop
XMP2 excess ref tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matched to XMP1
XMN3 sense_share sense_share VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sense side diode; lvt, so the pair's drains stay below its folded gates
XMN6 excess sense_share VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ takes the sense side's share off the reference side's
XMN1 excess excess VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ excess diode

* pull-up onto GATE
XMN2A up excess VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ excess copy, two units
XMN2B up excess VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ second unit
XMPD up up VIN VIN sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ low-impedance node, no second pole near the loop's
XMPU GATE up VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four times XMPD, a few fF on GATE

* estimated wire loads
* The plain capacitors stand in for the routing until the block is drawn.
Cgate_wire GATE VIN 4f $ GATE from the pass array
Csense_wire sd VSS 3f $ sense drain to the level shift
Cvout_wire VOUT VSS 3f $ VOUT tap
Cns_wire ns VSS 2f $ trip node to the pair
.ends babreg_ilim
