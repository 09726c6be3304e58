* babreg bias reference

.subckt babreg_bias VIN VSS IB_EA IB_SRE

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
* The stack XMU charges SENSE from PG whenever NG sits at VSS, and XMS then draws PG into NG,
* so the zero-current state is left with VIN steady as well as on a ramp. Once the loop runs,
* XMK holds SENSE at VSS, XMS sees a negative gate-source voltage, and the stack sees only
* PG - NG, below its threshold at every corner, so the branch carries leakage only.
XMU1 PG NG SU1 VIN sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ narrow regular-Vt device, its threshold sits above PG - NG once running
XMU2 SU1 NG SU2 VIN sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ second of four, the stack keeps the sub-threshold current in pA
XMU3 SU2 NG SU3 VIN sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ third of four
XMU4 SU3 NG SENSE VIN sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ fourth of four, still charges SENSE within 1 us at ss, -20 C
XMK SENSE NG VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of XM1, 2 uA against the stack's pA
XMS PG SENSE NG VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, only has to leave the zero state

* current outputs
XMEA IB_EA NG VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of XM1, 2 uA
XMEA2 IB_EA NG VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ second copy, 4 uA halves the mirrors' thermal noise power
XMSRE IB_SRE NG VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of XM1, 2 uA

.ends babreg_bias
