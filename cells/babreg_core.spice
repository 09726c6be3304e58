* babreg core

.include babreg_ea.spice
.include babreg_comp.spice
.include babreg_sre.spice

.subckt babreg_core VIN VSS GATE VOUT VR1 VFB VR2 VFB1 IB_EA IB_SRE PD PDB
Xea VIN VSS VFB VR1 GATE IB_EA PD PDB babreg_ea
Xcomp GATE VOUT babreg_comp
Xsre VIN VSS VOUT GATE VR2 VFB1 IB_SRE PD PDB babreg_sre
.ends
