* load-step response still ringing at heavy load
* 20 mV of ringing late in the heavy window, 5 mV late in the light one.
.subckt babreg_analog VIN VSS VOUT VREF VTRIM PD L_D4 L_D3 L_D2 L_D1 L_D0 L_STROBE L_CMP L_PD PGOOD
Rpgood PGOOD VSS 1meg
Vout VOUT VSS pwl(0 1.5 10u 1.5 11u 1.3 15u 1.49 44u 1.49 45u 1.51 46u 1.49 50u 1.49 51u 1.6 55u 1.5 84u 1.5 85u 1.505 86u 1.5 90u 1.5)
.ends
