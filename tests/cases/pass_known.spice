* pass device replaced by 20 ohm, so 200 mV of dropout gives 10 mA
.subckt babreg_pass VIN VSS GATE VOUT PD
Rpass VIN VOUT 20
Rgate GATE VIN 1Meg
.ends
