* rail that charges through 10 kohm while PD is low, and in power-down is held at 30 mV
* through 1 kohm with 2 uA drawn from VIN
* Settled at 100 uA it sits at 0.9 V. The discharge to 150 mV takes
* 0.1 us x ln(0.87/0.12) = 0.198 us, the recovery from the 200 ns pulse
* 0.6 us x ln(0.752/0.009) = 2.65 us and from the last toggle 0.6 us x ln(0.87/0.009) = 2.74 us.
.subckt babreg_analog VIN VSS VOUT VREF VTRIM PD L_D4 L_D3 L_D2 L_D1 L_D0 L_STROBE L_CMP L_PD
Gcharge VIN VOUT cur = (V(PD, VSS) < 0.5*V(VIN, VSS) ? 1 : 0)*(1.5 - V(VOUT, VSS))/10k
Ghold VOUT VSS cur = (V(PD, VSS) > 0.5*V(VIN, VSS) ? 1 : 0)*(V(VOUT, VSS) - 0.03)/1k
Gleak VIN VSS cur = (V(PD, VSS) > 0.5*V(VIN, VSS) ? 1 : 0)*2u
.ends
