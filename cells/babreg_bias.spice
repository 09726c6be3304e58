* babreg bias reference

.subckt babreg_bias VIN VSS IB_EA IB_SRE IB_PG PD PDB

* beta multiplier
XM1 NG NG VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit device, W/L 1 keeps the mirror outputs saturated from 0.3 V
XM2A PG NG NS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one of four units, K = 4
XM2B PG NG NS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one of four units, K = 4
XM2C PG NG NS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one of four units, K = 4
XM2D PG NG NS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one of four units, K = 4
XRS NS VSS VSS sky130_fd_pr__res_high_po w=0.69 l=73.8 $ 35 kohm on a kit width sets 2 uA per branch at tt
XM3 NG PG VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt for headroom at 1.7 V cold, long L for supply rejection
XM4 PG PG VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as XM3

* start-up
* The stack XMU sources a small current from VIN into SENSE while NG sits low, and XMK,
* a weak copy of XM1, sinks it only once the loop runs near its working point, so XMS
* keeps drawing PG into NG through the weak state that a fast VIN ramp leaves (NG near
* 0.3 V at ss, -20 C). Fed from VIN, the stack's current never enters the loop's own
* branches, so it leaves the bias current where the loop sets it.
XMUA SENSE NG SU1 VIN sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ narrow and long, 49 nA once running at ff, 85 C, 1.98 V
XMUB SU1 NG SU2 VIN sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ second of three on NG, a stack because the kit bins end at l = 20
XMUC SU2 NG SU3 VIN sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ third on NG
XMUD SU3 PD VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ gate on PD, so power-down stops the stack
XMK SENSE NG VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ W/L a twentieth of XM1, outweighs the stack only near the running current
XMS PG SENSE NG VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, only has to leave the zero state

* power-down holds
XMHS SENSE PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ keeps the start-up branch off
XMHN NG PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ loop held at zero current
XMHP PG PDB VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ PMOS gates of the loop at VIN

* current outputs
XMEA IB_EA NG VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of XM1, 2 uA
XMEA2 IB_EA NG VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ second copy, 4 uA halves the mirrors' thermal noise power
XMSRE IB_SRE NG VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of XM1, 2 uA
XMPG IB_PG NG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ an eighth of XM1, 0.25 uA keeps the power-good block within 1.5 uA at ff

.ends babreg_bias
