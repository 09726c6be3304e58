* rail that follows a 1 us RC towards 1.5 V while PD is low and towards 30 mV while it is
* high, with 2 uA drawn from VIN in power-down
* VOUT tracks the RC node through 10 S from VIN. The discharge to 150 mV takes
* 1 us x ln(1.47/0.12) = 2.51 us, the recovery from the 200 ns pulse
* 1 us x ln(0.2665/0.015) = 2.88 us and from the last 5 us toggle 1 us x ln(1.4601/0.015) = 4.58 us.
.subckt babreg_analog VIN VSS VOUT VREF VTRIM PD L_D4 L_D3 L_D2 L_D1 L_D0 L_STROBE L_CMP L_PD PGOOD
Rpgood PGOOD VSS 1meg
Btarget target VSS V = V(PD, VSS) < 0.5*V(VIN, VSS) ? 1.5 : 0.03
Rfilter target node 1k
Cfilter node VSS 1n
Gfollow VIN VOUT node VOUT 10
Gleak VIN VSS cur = (V(PD, VSS) > 0.5*V(VIN, VSS) ? 1 : 0)*2u
.ends
