* babreg slew-rate enhancer
.subckt babreg_sre VIN VSS VOUT GATE VR2 VFB1 IB PD PDB

* Multi-finger kit devices scale exactly with nf under the PDK's initialisation
* (set ngbehavior=hsa). The bias and margin mirrors are still built from single-finger
* units, so that the layout can interleave them in one row.
* The M10 and M8 output ratios need no accuracy and are approximate.

* bias from the IB pin
XMB0A IB IB VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 uA diode, two units
XMB0B IB IB VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ second unit of the IB diode
XMB1 VB IB VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 uA into the NMOS reference
XMB2 VB VB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sets the high-pass bias point
XMB3 G4 VB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA rest bias of M4

* output high-pass
* C3 is four equal MIM units, because the PDK generator draws at most 30 x 30 um
XC3A VH VOUT sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 2 pF in four units, ten times the gate load on VH, bottom plate on the driven VOUT
XC3B VH VOUT sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ unit 2 of C3
XC3C VH VOUT sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ unit 3 of C3
XC3D VH VOUT sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ unit 4 of C3
XR5A VB VR5 VSS sky130_fd_pr__res_high_po w=0.35 l=125 $ 250 kohm with C3 puts the corner near 320 kHz
XR5B VR5 VH VSS sky130_fd_pr__res_high_po w=0.35 l=125 $ second half of R5

* pull-down branch
XM18 G4 G4 VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ M4 bias diode, also sums the OTA output
XM4A X G4 VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sense, four units against M18's one, 5.4 uA at rest charges X fast at the load edge
XM4B X G4 VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit 2 of M4, matched to M4A
XM4C X G4 VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit 3 of M4, matched to M4A
XM4D X G4 VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit 4 of M4, matched to M4A
XM3A X VH VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reference, ten units for a margin near 1.9 against four units of M4
XM3B X VH VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit 2 of M3, matched to M3A
XM3C X VH VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit 3 of M3, matched to M3A
XM3D X VH VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit 4 of M3, matched to M3A
XM3E X VH VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit 5 of M3, matched to M3A
XM3F X VH VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit 6 of M3, matched to M3A
XM3G X VH VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit 7 of M3, matched to M3A
XM3H X VH VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit 8 of M3, matched to M3A
XM3I X VH VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit 9 of M3, matched to M3A
XM3J X VH VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit 10 of M3, matched to M3A
XM9 X X VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ excess diode, small to keep X fast
XM10 GATE X VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ about 6 times M9, more gain chatters during the ramp

* pull-up branch
XM6A Y IB VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ reference, two units against one in M5
XM6B Y IB VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit 2 of M6, matched to M6A
XM5 Y VH VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sense, one unit, 1.06 uA at rest
XM7 Y Y VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ excess diode
XM8 GATE Y VIN VIN sky130_fd_pr__pfet_01v8 w=40 l=0.25 nf=4 ad=5.8 as=8.7 pd=42.9 ps=64.35 $ about 20 times M7, gate source

* OTA with (n+1):n:1 boost, n = 2
XM16A T IB VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 uA tail, two units
XM16B T IB VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit 2 of M16, matched to M16A
XM14 Z VFB1 T T sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ lvt and wide, so the tail keeps 0.15 V at ss, -20 C, 1.7 V
XM15 W VR2 T T sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matched to M14
XM11A W W VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ n+1 units
XM11B W W VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit 2 of M11, matched to M11A
XM11C W W VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit 3 of M11, matched to M11A
XM12A Z W VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ n units
XM12B Z W VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit 2 of M12, matched to M12A
XM13 Z Z VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit, rests at a sixth of the tail
XM17 G4 Z VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ OTA output into the M4 bias diode, DC coupled

* pull-up hold during a wake-up
* While the OTA sees VOUT well below its target, its boost (M13) outweighs 1.5 units of
* the IB diode and HOLD sits low, so XMHY holds Y at VIN. The pull-up branch would
* otherwise read the rising VOUT of a wake-up as an overshoot and stall it. HOLD rises
* while VOUT is still below its target, so the pull-up is back before any overshoot.
XMHRA HOLD IB VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit of the IB diode, 1 uA
XMHRB HOLD IB VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half a unit more, 1.5 uA in all: the hold lets go early enough for a 1.4 V/us wake-up ramp, late enough not to stall it
XMHZ HOLD Z VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of M13
XMHY Y HOLD VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ outweighs M5's whole current

* power-down: the bias lines and M10's gate off, HOLD low so that Y sits at VIN
XPI IB PDB VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ M6, M16 and the hold reference off
XPG4 G4 PDB VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ M4 off
XPX X PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ M10 off
XPH HOLD PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ wake-up starts with the pull-up held

.ends babreg_sre
