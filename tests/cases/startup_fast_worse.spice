* start-up that settles 30 us after the 10 us ramp crosses 1.7 V, 12 us and 20 us after the others
* Peaks: 50 mV on the 10 us ramp, 20 mV and 30 mV on the others. Bias 4 uA at every hold.
* VIN crosses 1.699 V at 9.4389 us, 307.1944 us and 1463.8889 us (VIN 1.8 V).
.subckt babreg_analog VIN VSS VOUT VREF VTRIM PD L_D4 L_D3 L_D2 L_D1 L_D0 L_STROBE L_CMP L_PD PGOOD
Rpgood PGOOD VSS 1meg
Vout VOUT VSS pwl(0 0 8u 1.55 12u 1.4 39.4289u 1.4 39.4389u 1.5 200u 1.5 210u 0 260u 0
+ 305u 1.52 308u 1.4 319.1844u 1.4 319.1944u 1.5 460u 1.5 470u 0 520u 0
+ 1460u 1.53 1465u 1.4 1483.8789u 1.4 1483.8889u 1.5 1720u 1.5)
Xbias VIN VSS startup_fixture_bias
.ends

* each output copy is a diode forced to 2 uA
.subckt startup_fixture_bias VIN VSS
Iea1 VSS ea1 2u
Iea2 VSS ea2 2u
XMEA ea1 ea1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMEA2 ea2 ea2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends
