* rail with 500 mV/V of line and 0.5 ohm of load regulation
* The worst point is 100 uA at 1.98 V: 90.45 mV above 1.4995 V, 6.0320 %.
.subckt babreg_analog VIN VSS VOUT VREF VTRIM PD L_D4 L_D3 L_D2 L_D1 L_D0 L_STROBE L_CMP L_PD PGOOD
Rpgood PGOOD VSS 1meg
Bcore core VSS V = 1.5 + 0.5*(V(VIN) - 1.8)
Rout core VOUT 0.5
.ends
