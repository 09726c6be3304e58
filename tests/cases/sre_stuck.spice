* enhancer whose outputs never turn on
.subckt babreg_sre VIN VSS VOUT GATE VR2 VFB1 IB PD PDB
Vrest rest VSS 0.64
Rhp rest VH 1Meg
Chp VOUT VH 1p
Rib IB VIN 100k
XM10 GATE VSS VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.25
XM8 GATE VIN VIN VIN sky130_fd_pr__pfet_01v8 w=40 l=0.25 nf=4
.ends
