* babreg bias reference

.subckt babreg_bias VIN VSS IB_EA IB_SRE

* beta multiplier
XM1 NG NG VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit device, W/L 1 keeps the mirror outputs saturated from 0.3 V
XM2A PG NG NS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one of four units, K = 4
XM2B PG NG NS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one of four units, K = 4
XM2C PG NG NS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one of four units, K = 4
XM2D PG NG NS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one of four units, K = 4
XRS NS VSS VSS sky130_fd_pr__res_high_po w=0.5 l=52 $ 35 kohm sets 2 uA per branch at tt
XM3 NG PG VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt for headroom at 1.7 V cold, long L for supply rejection
XM4 PG PG VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as XM3

* start-up kick
* XCS couples the VIN ramp onto KICK, so XMS pulls current through the loop until
* XMK, a mirror of the running loop, clamps KICK to VSS. Once running, KICK sits at
* VSS and XMS has a negative gate-source voltage, so the branch draws only leakage.
XCS KICK VIN sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF, far above the KICK node parasitics
XMS PG KICK NG VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, only has to leave the zero state
XMK KICK NG VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 uA outruns the 0.2 uA coupled by a 10 us ramp

* current outputs
XMEA IB_EA NG VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of XM1, 2 uA
XMEA2 IB_EA NG VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ second copy, 4 uA halves the mirrors' thermal noise power
XMSRE IB_SRE NG VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of XM1, 2 uA

.ends babreg_bias
