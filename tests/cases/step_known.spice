* known load-step response
* VOUT rests at 1.500 V, dips to 1.300 V on the heavy step and settles at
* 1.490 V, then peaks at 1.600 V on the light step and returns to 1.500 V.
.subckt babreg_analog VIN VSS VOUT VREF VTRIM PD L_D4 L_D3 L_D2 L_D1 L_D0 L_STROBE L_CMP L_PD PGOOD
Rpgood PGOOD VSS 1meg
Vout VOUT VSS pwl(0 1.5 10u 1.5 11u 1.3 15u 1.49 50u 1.49 51u 1.6 55u 1.5 90u 1.5)
.ends
