* babreg power-good

.subckt babreg_pgood VIN VSS VFB VPG VR1 IB PD PDB PGOOD
Rhold PGOOD VSS 1meg
.ends babreg_pgood
