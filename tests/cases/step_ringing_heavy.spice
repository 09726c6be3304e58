* load-step response still ringing at heavy load
* 20 mV of ringing late in the heavy window, 5 mV late in the light one.
.subckt babreg_analog VIN VSS VOUT VREF VTRIM PD L_D4 L_D3 L_D2 L_D1 L_D0 L_STROBE L_CMP L_PD PGOOD
Rpgood PGOOD VSS 1meg
Vout VOUT VSS pwl(0 1.5 40u 1.5 41u 1.3 45u 1.49 74u 1.49 75u 1.51 76u 1.49 80u 1.49 81u 1.6 85u 1.5 124u 1.5 125u 1.505 126u 1.5 130u 1.5)
.ends
