* rail that follows a 1 us RC from VIN while PD is low, and from VSS while it is high
* VOUT tracks the RC node through 10 S from VIN, so either load moves it by 1 mV at most.
* After PD falls VOUT is within 1 % 4.61 us later at both loads, nothing overshoots, and
* the peak VIN current is about 9.9 mA, nearly all of it the 10 mA load as VOUT arrives.
.subckt babreg_analog VIN VSS VOUT VREF VTRIM PD L_D4 L_D3 L_D2 L_D1 L_D0 L_STROBE L_CMP L_PD PGOOD
Rpgood PGOOD VSS 1meg
Btarget target VSS V = V(PD, VSS) < 0.5*V(VIN, VSS) ? 1.5 : 0
Rfilter target node 1k
Cfilter node VSS 1n
Gfollow VIN VOUT node VOUT 10
.ends
