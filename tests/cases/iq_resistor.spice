* rail tied to the supply, 50 uA of bias at 1.8 V
.subckt babreg_analog VIN VSS VOUT VREF VTRIM PD L_D4 L_D3 L_D2 L_D1 L_D0 L_STROBE L_CMP L_PD PGOOD
Rpgood PGOOD VSS 1meg
Rpass VIN VOUT 1
Rbias VIN VSS 36k
.ends
