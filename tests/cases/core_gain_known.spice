* core whose amplifier has a gain of exactly 2000 around a 0.8 V gate
.subckt babreg_core VIN VSS GATE VOUT VR1 VFB VR2 VFB1 IB_EA IB_SRE PD PDB
Egate GATE VSS value = {0.8 + 2000*(v(VR1) - v(VFB))}
Rea IB_EA VIN 1Meg
Rsre IB_SRE VIN 1Meg
.ends
