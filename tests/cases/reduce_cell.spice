* reduce test cell
.subckt reduce_cell VIN VSS GATE VOUT
XM VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4
R1 VOUT upper 1k
R2 upper lower 1k
R3 lower VSS 1k
XS tree GATE upper VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35
.ends reduce_cell
