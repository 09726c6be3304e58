* start-up that settles at 1.45 V, 3.3 % below the expected rail, with no overshoot
.subckt babreg_analog VIN VSS VOUT VREF VTRIM PD L_D4 L_D3 L_D2 L_D1 L_D0 L_STROBE L_CMP L_PD PGOOD
Rpgood PGOOD VSS 1meg
Vout VOUT VSS pwl(0 0 10u 1.45 200u 1.45 210u 0 260u 0 310u 1.45 460u 1.45 470u 0 520u 0
+ 1520u 1.45 1720u 1.45)
Xbias VIN VSS startup_fixture_bias
.ends

* each output copy is a diode forced to 2 uA
.subckt startup_fixture_bias VIN VSS
Iea1 VSS ea1 2u
Iea2 VSS ea2 2u
XMEA ea1 ea1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMEA2 ea2 ea2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends
