* 10 kohm across the rail as the only noise source
.subckt babreg_analog VIN VSS VOUT VREF VTRIM PD L_D4 L_D3 L_D2 L_D1 L_D0 L_STROBE L_CMP L_PD PGOOD
Rpgood PGOOD VSS 1meg
Rnoise VOUT VSS 10k
Rvin VIN VSS 1Meg noisy=0
.ends
