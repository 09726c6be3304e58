* extracted core with the enhancer outputs
* X7 (nfet, GATE to VSS) and X8 (pfet, GATE to VIN) are the only devices that
* tie GATE straight to a rail in babreg_core. The amplifier's output cascodes,
* the nfet from GATE to VIN, the pfet from GATE to VSS and the clamp in
* babreg_clamp must be kept.
.subckt babreg_core VIN VSS GATE VOUT VR1 VFB VR2 VFB1
+ IB_EA IB_SRE PD PDB
X0 GATE a_120_40# a_300_40# VSS sky130_fd_pr__nfet_01v8_lvt ad=4.64 as=4.64 pd=32.58 ps=32.58
+ w=16 l=2
X1 GATE IB_EA a_300_80# VIN sky130_fd_pr__pfet_01v8_lvt ad=13.92 as=13.92 pd=96.58 ps=96.58 w=48 l=1.5
X2 a_300_40# a_120_40# VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=2
X3 a_500_10# VFB a_500_90# a_500_90# sky130_fd_pr__pfet_01v8_lvt w=20 l=1
X4 GATE a_610_20# VIN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5
X5 VSS a_620_20# GATE VIN sky130_fd_pr__pfet_01v8 w=1 l=0.5
X6 a_700_10# a_700_10# VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.25
X7 GATE a_700_10# VSS VSS sky130_fd_pr__nfet_01v8
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
+ w=6 l=0.25
X8 VIN a_800_10# GATE VIN sky130_fd_pr__pfet_01v8 w=40 l=0.25 nf=4
+ ad=5.8 as=8.7 pd=42.9 ps=64.35
X9 a_800_10# a_800_10# VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.25
X10 GATE VOUT sky130_fd_pr__cap_mim_m3_1 w=10 l=10
X11 GATE a_900_10# VOUT sky130_fd_pr__res_high_po w=0.35 l=4
.ends

.subckt babreg_clamp VIN VSS GATE EN
X0 GATE EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 GATE EN VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends
