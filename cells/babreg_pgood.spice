* babreg power-good

* VFB and VPG both scale with VREF, so a rail that follows a ramping VREF reads
* good at any level of the ramp. PGOOD is therefore also gated by a detector of a
* reference that has stopped moving: VR1S, VR1 through a 2 us RC, must stand
* about 22 mV above VPG, so its lag must be below 8 % of VR1 less 22 mV. On a
* ramp from zero the lag stays outside that window until the ramp ends, for
* ramps up to about 30 us at every corner, and the 22 mV also holds PGOOD low
* while VREF is absent. The ratio holds whatever the level of VREF, and the RC
* draws nothing from VR1 once VREF is steady. PD sets VR1S to VR1, which changes
* nothing while VREF stays and empties it when VREF was removed.

.subckt babreg_pgood VIN VSS VFB VPG VR1 IB PD PDB PGOOD

* bias mirror
XMB1 IB IB VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode, half of IB per unit, long for matching at 0.1 uA
XMB2 IB IB VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ second diode unit
XMBH IB PDB VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds every copy off in power-down

* good comparator, rises at VPG, falls about 2.5 % of VR1 below it
* XMGH joins the VPG side while good, so VFB has to fall about 19 mV below VPG to
* take the tail back.
XMGT1 gtail IB VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail unit, copy of the diode unit
XMGT2 gtail IB VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ second tail unit, IB in all
XMGF1 gdiode VFB gtail VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt keeps the tail saturated at 1.7 V, 16 um2 a side for 0.4 % sigma of threshold
XMGF2 gdiode VFB gtail VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ second VFB unit
XMGR1 gout VPG gtail VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ VPG unit, same as XMGF1
XMGR2 gout VPG gtail VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ second VPG unit
XMGH gout VPG ghyst VIN sky130_fd_pr__pfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three quarters of a unit, in only while good, for about 2.5 %
XMGS ghyst gbad gtail VIN sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, a few kohm against the unit's megohms
XMGN1 gdiode gdiode VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load, long for matching
XMGN2 gout gdiode VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as XMGN1
XMGA gbad gout VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ second stage, off with gout at VSS
XMGL gbad IB VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ IB/2 load, gbad high unless driven low

* settled-reference detector
* The VR1S side has three units against the VPG side's two, so VR1S must stand
* about 22 mV above VPG before the VPG side wins. Once settled, XMRH halves that
* offset, which keeps the decision through noise on a slow crossing and still
* drops it when VREF collapses without a power-down.
XMRT rtail IB VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail, IB/2
XMRF1 rdiode VR1S rtail VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half the good comparator's unit, its 33 mV margin allows 5 mV sigma
XMRF2 rdiode VR1S rtail VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ second VR1S unit
XMRF3 rdiode VR1S rtail VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ third VR1S unit, the 3 to 2 offset
XMRR1 rout VPG rtail VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ VPG unit
XMRR2 rout VPG rtail VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ second VPG unit
XMRH rout VPG rhyst VIN sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half a unit, in only while settled
XMRS rhyst rbad rtail VIN sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, as XMGS
XMRN1 rdiode rdiode VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load
XMRN2 rout rdiode VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as XMRN1
XMRA rbad rout VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ second stage
XMRL rbad IB VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ IB/2 load

* slow copy of VR1
XRS VR1 VR1S VSS sky130_fd_pr__res_high_po w=0.35 l=1000 $ 1 Mohm, with XCS 2 us, no DC current from VR1
XCS VR1S VSS sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ 2 pF
XMSET VR1S PD VR1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ settles VR1S in tens of ns through the divider's 17 kohm

* power-down holds
* Both comparators start from bad when PD falls, so a bias that is still
* restarting never lets the delay run.
XMGO gout PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ first stage low
XMGB gbad PDB VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ second stage high
XMRO rout PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ first stage low
XMRB rbad PDB VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ second stage high
XMSH schmitt PDB VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output stage's input high, PGOOD within 2 % of VIN while VIN ramps at ff, 85 C

* delay, cleared by PD
Xgate gbad rbad PD VSS VSS VIN VIN drive sky130_fd_sc_hd__nor3_1 $ high only when good, settled and awake
XRD drive delay VSS sky130_fd_pr__res_high_po w=0.35 l=400 $ 400 kohm, with XCD 0.8 us, 1.4 time constants to the Schmitt trigger's upper threshold
XCD delay VSS sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ 2 pF
XMCLR delay PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ empties XCD within a few ns

* Schmitt trigger
XMSP1 sp delay VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, limits the crossing current of a slow input
XMSP2 schmitt delay sp VIN sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XMSP1
XMSN2 schmitt delay sn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XMSP1
XMSN1 sn delay VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XMSP1
XMSFN VIN schmitt sn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ feedback, raises the upper threshold
XMSFP VSS schmitt sp VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ feedback, lowers the lower threshold

* output at VIN levels
Xout schmitt VSS VSS VIN VIN PGOOD sky130_fd_sc_hd__inv_2 $ drives the pin

* estimated wire loads
* The plain capacitors below stand in for the routing until the block is drawn.
Cwire_vfb VFB VSS 3f $ VFB from the divider's bank A tap
Cwire_vpg VPG VSS 3f $ VPG from the reference divider
Cwire_vr1 VR1 VSS 3f $ VR1 into the detector's RC
Cwire_delay delay VSS 2f $ short run from the RC to the Schmitt trigger
Cwire_pgood PGOOD VSS 5f $ PGOOD to the macro's pin
.ends babreg_pgood
