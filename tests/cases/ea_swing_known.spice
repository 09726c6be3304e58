* core whose gate swings from 0.25 V to 1.5 V (0.3 V below a 1.8 V VIN)
.subckt babreg_core VIN VSS GATE VOUT VR1 VFB VR2 VFB1 IB_EA IB_SRE PD PDB
Bgate GATE VSS v = max(0.25, min(1.5, 0.9 + 1000*(v(VR1) - v(VFB))))
Rea IB_EA VIN 1Meg
Rsre IB_SRE VIN 1Meg
.ends
