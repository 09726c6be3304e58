* rail with 50 mV/V of line and 5 ohm of load regulation
* The worst point is 10 mA at 1.7 V: 50 mV below 1.495 V, 3.3445 %.
.subckt babreg_analog VIN VSS VOUT VREF VTRIM PD L_D4 L_D3 L_D2 L_D1 L_D0 L_STROBE L_CMP L_PD PGOOD
Rpgood PGOOD VSS 1meg
Bcore core VSS V = 1.5 + 0.05*(V(VIN) - 1.8)
Rout core VOUT 5
.ends
