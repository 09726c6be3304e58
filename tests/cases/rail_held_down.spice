* macro that never leaves power-down: VOUT held at VSS through 10 ohm whatever PD does
.subckt babreg_analog VIN VSS VOUT VREF VTRIM PD L_D4 L_D3 L_D2 L_D1 L_D0 L_STROBE L_CMP L_PD PGOOD
Rpgood PGOOD VSS 1meg
Rheld VOUT VSS 10
.ends
