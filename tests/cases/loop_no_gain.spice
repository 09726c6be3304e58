* loop whose gain never reaches unity
* The output stage gives 10 uS, so no crossover exists and no margin may be
* printed.
.subckt babreg_bias VIN VSS IB_EA IB_SRE IB_PG PD PDB
Rea IB_EA VSS 1Meg
Rsre IB_SRE VSS 1Meg
Rpg IB_PG VSS 1Meg
.ends
.subckt babreg_refdiv VREF VSS VR1 VR2 VPG
Rtop VREF VR1 1k
Rbottom VR1 VSS 2k
Rvr2 VREF VR2 1
.ends
.subckt babreg_divider VIN VSS VOUT VFB VFB1 D4 D3 D2 D1 D0
Rload VOUT VSS 10k
Ehalf VFB VSS VOUT VSS 0.5
Ethree VFB1 VSS VOUT VSS 0.75
.ends
.subckt babreg_core VIN VSS GATE VOUT VR1 VFB VR2 VFB1 IB_EA IB_SRE PD PDB
Gerror VSS GATE VFB VR1 100u
Rgate GATE VSS 1Meg
Cgate GATE VSS 10p
.ends
.subckt babreg_pass VIN VSS GATE VOUT PD
Gpass VOUT 0 GATE 0 10u
Rout VOUT 0 1k
.ends
.subckt babreg_cmp VIN VSS INP INN STROBE OUT
Rout OUT VSS 1Meg
.ends
.subckt babreg_ilim VIN VSS GATE VOUT VREF PD PDB
.ends
.subckt babreg_pgood VIN VSS VFB VPG VR1 IB PD PDB PGOOD
Rpgood PGOOD VSS 1Meg
.ends
