* babreg error amplifier
.subckt babreg_ea VIN VSS VP VN GATE IB PD PDB

* bias stack on IB
XMB yb ybm ybs VIN sky130_fd_pr__pfet_01v8_lvt w=96 l=1.5 ad=27.84 as=27.84 pd=192.58 ps=192.58 $ cascode of the bias diode, gated from ybm since the whole drop to IB put it in triode at ff, 85 C, and w=96 for a low saturation voltage
XMBB ybs yb VIN VIN sky130_fd_pr__pfet_01v8_lvt w=24 l=1.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ weak inversion, mirror reference for tail and pull-up
XRB1 yb ybm VSS sky130_fd_pr__res_high_po w=0.35 l=33 $ 3/8 of the whole drop (0.13 V at tt, 0.17 V at ff), the gate bias of XMB, XMTC and the output cascodes
XRB2 ybm IB VSS sky130_fd_pr__res_high_po w=0.35 l=55 $ drives no gate, only sets the drain voltage of the bias cell's output

* tail
XMT1 tails yb VIN VIN sky130_fd_pr__pfet_01v8_lvt w=24 l=1.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 4 uA per copy
XMT2 tails yb VIN VIN sky130_fd_pr__pfet_01v8_lvt w=24 l=1.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ second copy, 8 uA tail
XMTC tail ybm tails VIN sky130_fd_pr__pfet_01v8_lvt w=192 l=1.5 ad=55.68 as=55.68 pd=384.58 ps=384.58 $ cascode, twice XMB on the same gate, so the tail copies sit at XMBB's drain voltage and the tail stays at twice the bias current over VIN

* NMOS cascode bias
XMBN nbn yb VIN VIN sky130_fd_pr__pfet_01v8_lvt w=12 l=1.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 2 uA into the NMOS stack
XRBN nbn ybn VSS sky130_fd_pr__res_high_po w=0.35 l=125 $ 0.25 V at 2 uA keeps the NMOS mirrors saturated
XMBNC ybn nbn xbn VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half of XMN1C at half the current
XMBNB xbn ybn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ half of XMN1 at half the current

* input pair
XM1 a1 VP tail tail sky130_fd_pr__pfet_01v8_lvt w=160 l=0.5 nf=16 ad=23.2 as=26.1 pd=164.6 ps=185.2 $ weak inversion, 10 um fingers, area for flicker noise
XM2 a2 VN tail tail sky130_fd_pr__pfet_01v8_lvt w=160 l=0.5 nf=16 ad=23.2 as=26.1 pd=164.6 ps=185.2 $ matched to XM1

* pull-down mirror from VP side
XMN1C a1 nbn s1 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode matches the output's drain bias
XMN1 s1 a1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ lvt keeps the pair out of triode at ff, 85 C, long L and large area for flicker noise
XM5C GATE nbn s5 VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ output cascode, twice XMN1C
XM5A s5 a1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ output sink, B = 2 from two copies
XM5B s5 a1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ second copy

* VN side mirror
XMN2C a2 nbn s2 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to XMN1C
XMN2 s2 a2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matched to XMN1
XM6C a3 nbn s6 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode keeps the 1:1 copy accurate
XM6 s6 a2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 1:1 copy into the PMOS mirror

* pull-up mirror
XM7C a3 ybm t7 VIN sky130_fd_pr__pfet_01v8_lvt w=96 l=3 ad=27.84 as=27.84 pd=192.58 ps=192.58 $ one copy of the output cascode, so t7 sits at t8
XM7 t7 a3 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=96 l=3 ad=27.84 as=27.84 pd=192.58 ps=192.58 $ lvt keeps a3 high enough for XM6C at ss, -20 C; w=96 l=3 for 0.12 V of saturation voltage and output resistance at the top of the swing
XM8C GATE ybm t8 VIN sky130_fd_pr__pfet_01v8_lvt w=96 l=3 ad=27.84 as=27.84 pd=192.58 ps=192.58 $ output cascode, two copies of XM7C; with XM8A both keep about 50 mV above saturation at GATE = VIN - 0.35 V, ff, 85 C
XM8D GATE ybm t8 VIN sky130_fd_pr__pfet_01v8_lvt w=96 l=3 ad=27.84 as=27.84 pd=192.58 ps=192.58 $ second copy
XM8A t8 a3 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=96 l=3 ad=27.84 as=27.84 pd=192.58 ps=192.58 $ output source, 1:2 from two copies of XM7
XM8B t8 a3 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=96 l=3 ad=27.84 as=27.84 pd=192.58 ps=192.58 $ second copy

* power-down: every gate line to its off rail and the pass gate to VIN
XPB yb PDB VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ tail, bias and output-cascode gates off
XPN nbn PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ NMOS cascodes off
XPA1 a1 PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ the diodes float once their cascodes are off
XPA2 a2 PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ same on the VN side
XPA3 a3 PDB VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ PMOS mirror off
XPG GATE PDB VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt, so GATE follows VIN from 0.5 V on a ramp in power-down; long, so its leakage at ff, 85 C costs the amplifier little gain
.ends babreg_ea
