* supply divided by 100 onto the rail, so 40 dB of rejection
.subckt babreg_analog VIN VSS VOUT VREF VTRIM PD L_D4 L_D3 L_D2 L_D1 L_D0 L_STROBE L_CMP L_PD PGOOD
Rpgood PGOOD VSS 1meg
Rtop VIN VOUT 99k
Rbottom VOUT VSS 1k
.ends
