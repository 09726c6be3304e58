* babreg output current limit

.subckt babreg_ilim VIN VSS GATE VOUT VREF PD PDB
.ends babreg_ilim
