* rail that charges through 10 kohm from VIN while PD is low, and floats while it is high
* At 100 uA the settled VOUT is 0.9 V and the time constant 6 kohm x 100 pF, so VOUT is
* within 1 % 4.6 time constants after PD falls (about 2.76 us); at 10 mA it is 69 ns.
* The peak VIN current is 1.5 V / 10 kohm and nothing overshoots.
.subckt babreg_analog VIN VSS VOUT VREF VTRIM PD L_D4 L_D3 L_D2 L_D1 L_D0 L_STROBE L_CMP L_PD
Gcharge VIN VOUT cur = (V(PD, VSS) < 0.5*V(VIN, VSS) ? 1 : 0)*(1.5 - V(VOUT, VSS))/10k
.ends
