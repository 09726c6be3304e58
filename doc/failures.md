# Design failures

Each entry is a failure met while bringing babreg up, with its cause and the fix that is now in the design. Figures are from simulation at tt unless a corner is named. Entries of the first bring-up quote block benches that were not kept; the block benches now in benches/ (bias, bias_restart, core_gain, ea_swing, sre, pass, divider, comparator) rerun those figures at every corner.

## Error amplifier

**Resistor cascode in the signal path.** The first error amplifier used self-biased (resistor) cascodes on the diode loads of the input pair. The resistor sits in series with the diode, so the pair saw about 100 kohm instead of 1/gm, its drains swung 0.9 V per volt of input, and Gm fell to 30 uS (70 uS planned) with a mirror pole near 8 MHz. The mirrors are now wide-swing cascodes with diode-connected inputs, biased from two separate resistor stacks.

**Flicker noise of the NMOS mirrors.** With w=2 l=4 mirror devices the output noise was 103 uVrms, and 88 % of the noise power was flicker noise of those devices. They are now w=6 l=12 and the pair is w=80, which brought the output noise to about 55 uVrms, now led by the pair.

**Mirrors at the edge of saturation.** With 0.15 V of cascode drop the output copies sat at the edge of saturation and the DC gain was 1087, below the 1500 that the supply rejection needs. The cascode drops were raised to 0.25 V, the PMOS mirror moved into weak inversion (w=24 l=1.5) and the cascodes lengthened. The gain is now 3536 at tt and 2284 at ff.

**Input pair in triode at ff, 85 C.** The lvt pair's source-gate drop falls to 0.13 V there while a standard NMOS diode load keeps 0.69 V, so the pair had 0.05 V across it and the gain fell to 394. The NMOS mirrors and cascodes are now nfet_01v8_lvt.

**Pass gate above the amplifier's swing at ff.** At ff, 85 C, 1.98 V and 100 uA the pass device needs its gate at VIN - 0.35 V, not the VIN - 0.55 V of the plan, because 1 mm of pfet_01v8 carries 100 uA at 0.35 V there. The first amplifier reached only VIN - 0.33 V, leaving 33 dB of loop gain. With the PMOS mirror in weak inversion it reaches VIN - 0.18 V and keeps 57 dB.

**Tail off by a ratio slip.** The bias diode was widened without its tail copies, which halved the tail. Both were resized together, and a tail cascode was added because the uncascoded tail ran 18 % above its ratio.

**Gain below 1500 at ff, 85 C.** With the bias doubled for noise, the PMOS output mirror XM8A/B ran at 0.2 V drain-source voltage at ff, where the resistor that sets the cascode bias runs low, and the gain at 10 mA fell to 1010 on the schematic and 1123 on the extracted core (`signoff sim signoff/babreg_core.toml core_gain --corner ff`). Raising XRB's drop to 0.35 V alone gave 2399 at ff, but it took headroom from the top of the swing, where the pass gate sits at light load. At the crossing of ff, 85 C, VIN 1.7 V with VREF 4 % low the regulation row then read 1.05 % (0.57 % with the old drop), and at the ff corner 0.68 % instead of 0.32 %. The PMOS mirror XM7, XM8A and XM8B now have l=3 (w=48, the same current density) with the 0.35 V drop, which gives 3477 at ff on the extracted core and 0.64 % at that crossing (doc/crossings.md). That case is now the row regulation_reference_off.

**Bias cascode out of saturation at ff, 85 C.** XMB, the cascode of the bias diode XMBB, had its gate on IB and sat 118 mV below saturation at ff, 85 C, 1.7 V and 133 mV below at 1.98 V. The drain-source voltages of XMB and XMBB add up to XMBB's source-gate voltage, which falls from 0.69 V at ss, -20 C to 0.39 V at ff, 85 C, while the drop across XRB1 and XRB2 rises from 0.28 V to 0.46 V because the constant-gm bias makes it grow with temperature. With its gate on IB, XMB kept only its own source-gate voltage less the whole drop, 66 mV at ff. At w=24 the two saturation voltages (about 0.15 V each at ff) leave little of 0.39 V, so a tap alone does not help much: at 48/88 of the resistor XMB kept 29.6 mV and XMBB 44.1 mV at ff, and at 43/88 XMB kept 50.4 mV and XMBB 25.6 mV. XMB now takes its gate from ybm, 3/8 of the drop, and is four times wider (w=96, four 24 um fingers), which lowers its saturation voltage. That alone left XMBB's drain about 0.1 V above the tail copies' drains, so XMT1 and XMT2 carried 5 % more than XMBB and the loop's DC gain at ff, 1.98 V, 100 uA fell from 60.99 dB to 60.42 dB. The tail cascode XMTC therefore moved to ybm as well, at twice XMB's width (w=192), so the tail copies sit at XMBB's drain voltage again. XRB2 then drives no gate and only sets the drain voltage of the bias cell's output. In the ea_pair runs on the schematic at ss, -20 C and ff, 85 C, VIN 1.7 V and 1.98 V and VREF nominal and 4 % off, XMB now keeps at least 71.4 mV above saturation, XMBB 64.5 mV and XMT1 and XMT2 64.6 mV. The lowest of the other devices are XM7C at 40.2 mV (43.6 mV before), XM8C and XM8D at 49.0 mV (51.7 mV) and XMN1C at 68.5 mV (86.2 mV), all at ff, 1.98 V. On the extracted core the loop's DC gain at ff, 1.98 V, 100 uA reads 61.09 dB (60.99 dB before) and ea_gain at ff 2838 (2655), and the largest move among the rows is the wake-up overshoot at tt, 1.98 V, 101.9 mV against 95.9 mV before. The ea_pair bench now prints the worse of XMBB's and XMB's margins, held by the project row ea_bias_margin at 20 mV or more; the cell before the repair reads -132.7 mV there.

## Bias

**No restart with VIN steady.** The beta multiplier started only from a VIN edge through a MIM kick. Held at zero current and released with VIN steady, it stayed off for the whole 220 us window of the bias_restart bench at tt and ss, and restarted after 37 us at ff. A start-up branch now senses the zero state continuously (a long pfet stack charges a sense node while NG sits at VSS) and is switched off by a copy of the running current. It restarts in 0.6 us to 1.1 us and draws at most 0.13 nA once running.

## Slew-rate enhancer

**Inverted amplifier polarity.** The first netlist put VFB1 on the pair device that feeds the (n+1) diode, so on a droop M4 turned off just when it was needed. VFB1 now drives M14, whose drain feeds M13.

**Chattering during the load ramp.** With M10 at 60 times M9 and M8 at 50 times M7, the enhancer closed a fast loop with the gate and rail capacitance and VOUT ran a limit cycle of about 150 mV at 20 MHz to 45 MHz. The ratios are now about 6 and 20. The smaller M10 also gave less undershoot (121 mV against 150 mV), because the boost is no longer wasted in the limit cycle.

**Multi-finger devices seemed not to scale with nf.** The enhancer's first block benches ran ngspice without the kit's initialisation (`set ngbehavior=hsa`), under which BSIM mishandles nf: w=8 nf=4 carried 4.53 times a w=2 l=2 unit at 0.65 V of gate drive, and a nfet_01v8 with w=6 l=2 nf=3 stopped ngspice with a negative Pclm. Under the kit's set-up the same copy carries exactly 4.00 times the unit and the 200-finger pass device exactly 200 times a 5 um finger (measurement test on tests/cases/finger_scaling.sp). Every own simulation (measurement tests, plots, attempts) now writes the kit's .spiceinit. The enhancer keeps its single-finger units because the layout interleaves them.

**Margin estimated from the triode voltage.** A rest margin worked out from the voltage at X with the weak-inversion triode law read 1.55 where the measured current ratio was 2.05, because M3 and M6 sit in moderate inversion. The margin is now measured as a ratio of currents with X and Y split.

**Enhancer amplifier coupled at DC instead of through a high-pass.** The plan coupled the amplifier into M4's gate through a MIM and res_high_po high-pass. Worked through by hand, that node has no DC load, so 16 mV of input offset rails it, and after an overshoot the high-pass hands the amplifier's recovery to M4 as a false droop. The amplifier output is instead a current into M4's own bias diode, so its node has a defined level and an offset only moves M4's rest current (about 15 % for 16 mV). Over 20 mismatch samples of the closed loop the amplifier input saw up to 18 mV (5.8 mV sigma), so the offset rows run at 16 mV and 25 mV in both signs. The high-pass version was not simulated.

## Divider and comparator

**Divider ratios drifting over corners.** The first string mixed 1 um wide 5 kohm units with 3 um tap steps. It was exact at tt but 0.12 % off at ss and ff, because the contact (head) resistance of res_high_po takes a different share in each kind of resistor and moves apart from the body over corners. Every resistor of the string is now 2.85 um wide (a width the PDK draws) and near 300 ohm. cells/gen_divider.py checks every tap ratio at tt, ss and ff and at -20 C, 27 C and 85 C, and the worst error is 5.5e-4 (ff, -20 C), almost all of it a common gain error.

**Resistor widths the PDK cannot draw.** The divider used 3 um, the reference divider 1 um, and the bias resistor and the comparator's filters 0.5 um, but res_high_po exists only at 0.35, 0.69, 1.41, 2.85 and 5.73 um. The divider is now 2.85 um, the reference divider seven 20 kohm units at 1.41 um, the filters and the bias resistor 0.69 um, with lengths refitted. A first ratio tolerance of 2.5e-4 failed away from the sign-off temperatures, because the heads have no temperature coefficient and the tap steps differ by up to 12 %. The script now holds the ratios to 1e-3, a quarter of a trim step.

**Comparator offset sigma above its target.** Over 30 samples the offset sigma was 2.14 mV, whose 95 % upper bound is above the 2.5 mV limit. The input pair went from 8 um2 to 20 um2 (w=20 l=1 nf=4), which gives 1.36 mV, with the latch unchanged (`signoff sim signoff/babreg.toml comparator --corner tt --samples 30`).

**Comparator hysteresis and erratic decisions.** The first StrongARM decided anywhere between -12 mV and +9 mV. The NAND latch inputs loaded XA and XB by the state held in the latch, and the strong tail finished deciding in about 2 ns. Each latch node now drives one low-threshold inverter ahead of the NAND latch, and the tail is a weak 1/4 device so the pair integrates before the latch fires.

**A latch glitch read as a decision.** Taking the first rising crossing of OUT caught a brief pulse while the latch resolved, and one mismatch sample read -11.95 mV instead of +0.55 mV. The isolating inverters switch near 0.4 V so the dip of the losing node never reaches OUT, and the offset bench reads the latched decision late in each strobe.

## Pass device

**Unused gate pad below metal1's minimum area.** The discharge switch XMD is drawn with gate contacts at both ends, and only the top one carries PD. The bottom pad's metal1 (0.29 um by 0.23 um, 0.067 um2) failed the 0.083 um2 minimum area of met1.6 in both Magic's and KLayout's rules. The script now extends that pad's metal1 downward to 0.099 um2. A generated pad that no wire reaches needs the same care in any block.

**Every finger simulated as a transistor.** Magic extracts each of the 200 fingers as a device of its own. With the extraction as Magic writes it, the load step at tt, VIN 1.7 V took 77 s of CPU against 48 s with the one nf=200 device of the schematic, and CI would have passed its 10,000 CPU seconds. make layout now extracts the block itself (layout/extract.tcl) and layout/reduce.py folds identical fingers in parallel into one device with m and the kit's mult, which scales the mismatch to the group's whole area. The 200 fingers become two devices, the 198 inner ones and the 2 outer ones with their larger VIN junction, and every capacitor is kept. signoff runs LVS on this netlist through the configuration's extracted key, and pass_drive reads 34.09, 20.25 and 50.10 mA at tt, ss and ff, the same as on the unfolded extraction.

## Trim logic

**Unknown outputs with RST_N held from power-up.** The reset test holds RST_N low from time 0. With TRIM_CLK idle no clock edge or falling RST_N ever reached the registers' clears in Icarus, so TRIM_CODE and TRIM_DONE stayed unknown, and with TRIM_EN high the divider code and STROBE as well, because the enable synchroniser had never been cleared either (18 unknown output bits in the reset test of benches/logic_tb.sv). The search enable, TRIM_CODE and TRIM_DONE are now also gated by the raw RST_N pin, so a part in reset drives its reset values and takes FUSE_CODE onto the divider whatever its registers hold. The transistor benches release RST_N with the fuses at the nominal code, so they see the same divider code as before. After the change the whole-circuit bench at tt still ends on code -11 with TRIM_DONE 62.5 us after the release, and the trim bench on -11 and +10 at references 4 % low and high (`signoff sim signoff/babreg.toml whole --corner tt`, and likewise trim).

**The cells' counter skipped states at the clock edge.** The first transistor run of the routed logic in the trim bench (tt, VREF 4 % low, time-step marks 1 ns apart through the first 12 ns of each clock edge) skipped the strobe at 67.5 us, so the step counter went from 7 to 12 and TRIM_DONE never rose. The code read at 105 us happened to be the right one, in the middle of a second search that the wrapped counter had started. A plain 100 ns step, and in a run of the logic alone even a 1 ns maximum step, let one step span the moment about 3 ns into the 5 ns edge where the flip-flops switch. Every flip-flop of the counter is then solved at once, and one takes its neighbour's new state. Marks every 0.2 ns from 1.5 ns to 7 ns after each rising edge fixed it at tt and ff: the same run searched in the right order, TRIM_DONE rose 62.5 us after the reset and the trimmed error was 0.134 %, the figure of the Icarus runs. At ss both trim runs still failed, because across the unmarked falling edges the step counter's lowest bit toggled, so the counter moved on both edges and the search never moved the code (4.087 % after trim). The marks now follow both edges, and every corner searches right. The trim bench now also prints the distance of its code from the one the divider law gives and the time of TRIM_DONE, held by the rows trim_code and trim_done at every corner. doc/records.md keeps a run of the trim bench with the marks taken out.

**The new logic benches on broken copies.** Each new check was run once on a copy that it must catch. Without its clock-edge marks the trim bench at tt ends on k = 7 with 6.61 % of error, which the row trim_code (18 codes) catches (doc/records.md), and at ss with marks on the rising edges only TRIM_DONE never rose, so trim_done had no value. The held-reset deck with RST_N released from power-up reads k = 7 and VOUT 1.88 % from nominal at tt (`signoff sim records/babreg_records.toml logic_power_up --corner tt` on the copy), against k = 0 and 0.02 % with the reset held. The amplifier's bias cell before its repair reads -132.7 mV in the row ea_bias_margin.

**The routed netlist lists its ports in an order of its own.** The flow writes the module's ports sorted by name, not in the order of rtl/babreg_trim.sv, and another flow version could change it. flow/netlist.py writes the subcircuit's ports in the order of the RTL header and stops when the two port lists differ, so the instance in babreg.spice cannot be connected by a stale order.

## Layout

**Snake resistors extracted at the wrong length.** The kit's snake option for res_high_po extracted 62.5 um as 59 um to 60 um and 125 um as 98 um to 114 um, so LVS could not match the sizes. Every resistor of the core is drawn as straight segments in series.

**A stale cell placed twice.** A second run of the layout script loaded the previous babreg_core.mag and placed every device twice. The script now deletes its old views before it starts.

**Latch-up and resistor spacing.** The first drawing had short end taps and a tap too close to a resistor (LU.2, LU.3 and poly.9). The taps are now full row height, long rows have taps inside them, and taps keep 1 um from resistors.

**Wiring on X slowed the pull-down burst.** On the first extracted core the undershoot at tt rose from 118 mV (schematic) to 154 mV, above the 150 mV stretch goal. Removing the wiring capacitance of one net at a time from the extraction showed that 37 fF on X, the gate of M10, cost 34 mV, because X is charged by the few microamperes of the sense branch. M9 and M10 now sit at the left end of their row, next to the spines, and the M4 units at the left of theirs, which takes X to 23 fF and the undershoot to 146 mV at tt, 141 mV at ss and 148 mV at ff (`signoff sim signoff/babreg.toml load_step --corner X`).

**An odd number of resistor segments.** Drawn in seven segments, XRB had one end at the top of its row, where no wire reaches, and LVS found an extra resistor net. It is now eight segments of 11 um (88 um).

## Divider layout

**Resistor lengths rounded at extraction.** The string was first generated on a 5 nm length grid, but Magic's extraction writes res_high_po lengths to 0.01 um. The 237 units of 1.375 um therefore extracted as 1.38 um, and LVS still matched them within its 1 %. With the lengths rounded as the extraction rounds them, the worst tap ratio error was 7.9e-4 at tt, 8.1e-4 at ss and 7.5e-4 at ff, against 5e-6 to 6.4e-5 on the schematic, which used most of the 1e-3 of the row tap_ratio. cells/gen_divider.py now puts every length on a 10 nm grid, and the extracted divider reads 9.6e-6 at tt, 5.4e-5 at ss and 6.8e-5 at ff, the same as its schematic (`signoff run signoff/babreg_divider.toml`).

**Implant spacing between rows.** At a row pitch of 7.0 um the precision-resistor implant (rpm) of a 1.2 um unit in one row and a 2.0 um unit in the row above came 0.839 um apart corner to corner, under the 0.84 um of rpm.2 in the PDK's KLayout deck. The rows are now 7.7 um apart, which keeps the longest units of facing rows clear.

**Via enclosure at the inverter pins.** The metal2 stubs from the inverters' pins were 0.3 um wide and flush with the via on one side, which failed m2.5 in the KLayout deck and met2.5 in Magic. They are now 0.34 um wide and overhang the via on both sides.

**Kit cells written back into the PDK.** A plain `writeall force` in the layout script also saved sky130_fd_sc_hd__inv_1 and sky130_fd_sc_hd__tapvpwrvgnd_1 into the PDK's own library folder, and Magic had truncated two mask-hint properties of the tap cell while reading it. The script now writes only the block's own cells.

**Coupling capacitors that doubled the macro's run time.** Magic's extraction of the divider holds 4,920 coupling capacitors between its 539 resistors, its switch trees and its code lines. They doubled the run time of every macro bench (load step at tt, VIN 1.7 V: 98 s of CPU against 48 s on the schematic) with the number of simulated time points unchanged, so the cost is in loading and factoring the larger matrix. A first reduction kept only the capacitors that touch VOUT, VFB, VFB1, VIN or VSS and took every other one to VSS at both ends. It was fast, but it counted the coupling between neighbouring units of the string twice, which slowed the string, and the wake-up overshoot at tt, VIN 1.98 V rose to 191.6 mV against 133 mV with every capacitor kept, failing wakeup_overshoot. layout/reduce.py now treats each kind of net by how it moves. The string's nodes move in proportion to VOUT, so a capacitor between two of them is replaced by the two grounded and VOUT-referred capacitors that draw the same currents, the code lines hold still and their coupling goes to VSS, and the coupling of the switch trees' inner nodes, which follow their taps through the switches that are on, is kept. That leaves 1,803 capacitors. At tt, VIN 1.98 V the wake-up peaks at 1.6321 V and 1.6008 V (light and heavy load) against 1.6317 V and 1.6000 V with every capacitor kept, and the load step at 1.7 V reads 138.04 mV of undershoot and 138.20 mV of overshoot against 138.10 mV and 138.19 mV, for 57 s of CPU against 45 s with the divider's schematic (each run `signoff sim ... --samples 0`, the kept-capacitor one through a copy of signoff/babreg.toml without the divider's extracted key).

## Current limit

**The plan's reference resistor did not fit the sense ratio.** The plan made the limit's reference from VREF across a res_high_po of 31.6 kohm to 38.7 kohm. With a sense device at about 1/400 of the pass device, VREF across 35 kohm is 26 uA, a trip near 10 mA, against the 20 mA or more that keeps every load step of the specification clear of the limit. The block turns this round: the sensed current flows through XRS (about 12 kohm, res_high_po) and its voltage is compared with VREF, which puts the trip at 31 mA to 36 mA over the corners (bench limit).

**Standard PMOS pair and level shift.** A pfet_01v8 at w=2 l=0.5 needs about 1.0 V of source-gate voltage at 1 uA. With the trip node near VREF the pair's tail sat 20 mV below VIN and starved, and the pull-up reached only 5 uA at 60 mA. A 1 ohm short held 150 mA at tt, 122 mA at ss and 65 mA at ff (`signoff sim signoff/babreg.toml short --corner X`, limit and power-good as schematics). The pair and the level shift are pfet_01v8_lvt (0.44 V at 1 uA, tt).

**Soft edge of the pair.** At ff the pull-up began near 20 mA, about 6 uA there, and each uA on GATE costs the amplifier about 10 mV of VOUT, so the headroom row read 22.5 mA at ff, 1.98 V and 20 mA at tt, 1.7 V. A dead-zone source copied from the tail moved with its drain voltage and cut the largest pull-up to 25 uA. XMN6 now takes the sense side's share off the reference side's, so the pull-up starts exactly at the pair's balance.

**Pair headroom at ss, 1.7 V.** With a w=8 pair the tail sat at 1.58 V. The 20 ohm load was not held at ss (66.8 mA at 1.33 V), and the ripple into 20 ohm at tt was 14.5 %. A w=20 pair leaves the worst ripple at 0.9 %.

**Weak foldback.** With the clamp XMF at w=4 and standard NMOS diodes the held short current was 26.7 mA to 30.7 mA against a trip of 31 mA to 36 mA, and the 0.5 V diodes pushed the pair into triode with the reference near 0.3 V. XMF at w=20 and lvt diodes give 23.4 mA to 27.0 mA.

## Power-good

**The plan's VREF-present check could not meet the ramped reference.** VFB and VPG both scale with VREF, so while VREF ramps from 0 over 20 us after PD falls the rail follows it and the comparator reads good at any point of the ramp. A check that VR1 is above a threshold set by the bias would need that threshold between about 0.64 V and 0.70 V of VR1 at every corner, after the RC's delay and the ramp's slope are allowed for, since VR1 is 0.72 V with VREF 4 % low, and a threshold made from a transistor's Vth spreads far more. PGOOD is instead gated by a detector of a reference that has stopped moving: VR1 through a 1 Mohm, 2 pF RC (VR1S) must stand about 22 mV above VPG. On a ramp from 0 its lag stays outside that window until the ramp ends (wake-ups of benches/wakeup.sp with VREF ramped, every corner), and the 22 mV holds PGOOD low while VREF is absent. PD sets VR1S to VR1, which changes nothing while VREF stays.

**Comparator tail out of saturation.** With a pfet_01v8 pair the tail sat at 1.70 V on a 1.8 V supply, because the pair needs about 1 V of gate drive at these currents. The hysteresis came out at 3.4 % and did not follow the width of its device. The pair is pfet_01v8_lvt.

**Bias port left off.** The first netlist left IB off the PMOS diode, so the block drew 81 pA and never decided. The diode now sits on IB.

**Rise time read from a ringing rail.** pg_wake read 3.64 us at tt against 2 us. It was timed from VOUT's first pass of 92 %, while the light-load wake-up rings back below 90 % after its overshoot (at tt, 1.7 V it dips to 1.13 V about 0.4 us after first reaching 1.49 V), and the RC was 1.2 us with the Schmitt trigger's upper threshold near 0.75 VIN. The row is now timed from the last pass of 92 % before PGOOD rises, and the RC is 0.8 us: 1.75 us at ss, 1.7 V.

**Detector offset too large.** A 2 to 1 detector pair gave a 45 mV offset and left about 12 mV of the 8 % window with VREF 4 % low. With 3 to 2 units it is 21 mV to 25 mV.

**Detector that latched settled.** With hysteresis that evened the two sides' widths, 2 of 10 mismatch samples started settled with no input. The hysteresis device is half a unit, so about 11 mV of offset remains once settled.

**Threshold spread.** The rise threshold had 0.7 % sigma over mismatch. Doubling the pair to 16 um2 a side brought it to 0.55 %, because the lvt devices match poorly, and the pair was kept at that size rather than load VFB further (27 fF at 1 MHz).

**PGOOD lifted during the supply ramp.** pg_power_down read 11.4 % at ff, 1.7 V: PGOOD reached 0.19 V with VIN at 0.4 V while VIN ramped with PD high. XMSH holds the Schmitt trigger's output high in power-down, and the figure is 1.2 %, at about 50 nA of leakage at ff, 85 C.

## Behavioural model

**Limit pull-up with the wrong sign.** The first limit in model/babreg_model.sv subtracted the excess pass current from GATE's current, which pulls GATE down. In a 1 ohm short the model then held 0.58 mA instead of its table's 20 mA (a test bench outside the project, default parameters). The limit now adds lim_gain times the excess, and the same bench holds 20.9 mA.

**PGOOD that never rose at rest.** The model's power-good first ran in an always block on VOUT and VFB, so once the rail was steady nothing woke it and PGOOD stayed low 5 us after the start. It now runs at every 1 ns step beside the loop, and the slow copy of VR1 starts at VR1, as it does in a power-down with VREF steady.

**Limit gain too low.** With a limit gain of 0.01 the model added the amplifier's 15 uA of pull-down over that gain, 1.5 mA, to the table's held current. model_step at tt read 24.82 mA against the transistors' 23.27 mA (6.6 %). The design value of the block's gain, 0.045, gives 23.32 mA.

## Testbenches and tools

**Start-up row that could not fail.** The start-up bench took its 1 % band around its own late average and opened it only when the ramp ended, so a rail that settled at a wrong level read 0 us. The band is now around 1.5 V, timed from VIN crossing 1.7 V, over 10 us, 50 us and 1 ms ramps. With VREF at 0.6 V the rail settles at 1.0 V and the bench reads 256 us (`signoff sim signoff/babreg.toml startup --corner tt --at vref=0.6`).

**Whole-circuit row blind to the search.** At VREF 0.9 V the nominal code already gave 1.4985 V, so a search that never ran passed. The bench now runs with VREF 4 % low and checks the searched code and TRIM_DONE. With RST_N held low it fails, because TRIM_DONE never rises.

**Quiescent current from a metastable comparator latch.** With the analog part run alone from its operating point at full supply, the quiescent row read 80.05 uA at tt in sample 1 (limit 80 uA) and 45.9 uA to 80.1 uA over the ten samples, against 46.4 uA to 56.0 uA before. The operating point leaves the comparator's NAND latch, whose inputs both rest high with STROBE low, at its metastable point, where its gates and the output buffer draw about 25 uA, and a transient has no noise to move it off. In the co-simulation the bridges' unknown start had kicked the latch, so the figure was right by accident. A VIN ramp from zero, as on silicon, resolves the latch: the same sample reads 56.8 uA. The quiescent bench now ramps VIN over 10 us and applies the 100 uA load once the rail is up, and reads 45.9 uA to 56.8 uA.

**A reduction that refused the planted tap slip.** The first version of layout/reduce.py found each string node's ratio by walking the string from VSS and stopped where it branched. The planted fault that lands TA15's tap line on TA14's joint shorts two string nodes, so its build stopped in the reduction, and signoff counted the fault as not caught, since a build that fails is no catch (first clean-clone CI run of this layout). The ratios now come from a nodal solution of the resistor network, which holds for any network, and the fault's build runs through to the LVS that catches it. The two methods agree to 7e-6 on the intact divider.

**Code lines driven by jumping sources.** trim_model drove the divider's code pins straight from B-sources whose floor() output jumps between codes. On the schematic the pins met only gate charge, but the extraction puts linear capacitance on each code line, and at every jump ngspice stopped with "Timestep too small; trouble with node bcode0#branch" and retried, so one sample at ss ran for more than 18 minutes of CPU before it was stopped. The bench now drives the code lines through the kit's buf_2, as the macro does, and a sample at ss takes about 26 s again.

**The current-limit and power-good benches on broken copies.** Each new bench was run once on a copy that it must fail. With the current-limit cell empty, as before the limit, the short bench read 150.5 mA held in the 1 ohm short at tt, 1.7 V (`signoff sim signoff/babreg.toml short --corner tt --at vdd=1.7`, row short_current at most 40 mA). With the sense device at ten times its width, the planted fault ilim_sense_wide, the limit bench reads a trip of 4.1 mA at tt against 32.5 mA (row limit_trip at least 20 mA). With the power-good cell empty, so that PGOOD never rises, the wakeup bench reads 60 us for pg_wake. With the deglitch capacitor left out, the planted fault pgood_no_deglitch, the pgood bench reads 0.17 us for pg_deglitch at tt against 1.8 us (row at least 0.5 us). With the power-good cell empty the short bench reads the whole 30 us for pg_short (same command), because PGOOD was never high before the short. With the same empty cell the load_step bench reads pg_steps 0 % of VIN at tt, 1.7 V (`signoff sim signoff/babreg.toml load_step --corner tt --at vdd=1.7 --samples 0`, row at least 90 %). With PGOOD stuck high (the output inverter's input tied to VSS), the power_down bench reads pg_power_down 100 % and pg_pulse 0.67 us at tt, 1.7 V (rows at most 10 % and 0 us).

**A search decided by the integration rule.** In the first clean-clone sign-off run with the current limit and power-good blocks, the trim bench at ff with VREF 4 % low ended on k = -12 against the expected -11 (row trim_code). At k = -12 VOUT settles at 1.502935 V (DC, ff, 1 mA), 0.12 mV above the 1.502816 V target, and it is within 5 uV of that value 3 us after the code step, before the strobe. The limit's sense devices lower VOUT at ff by about 60 uV (1.374797 V against 1.374859 V with the cell empty, at another code), which took the margin from about 0.17 mV to 0.12 mV. A copy of the run with a 50 ns step limit also ended on -12. With Gear integration and `trtol=1`, as the comparator bench has used since its latch flipped under the default rule, the same deck ends on -11. The trim bench now integrates with Gear.

**Regulation bench in gmin stepping.** Every point of the regulation bench's DC sweeps needed ngspice's gmin stepping, about 1.4 s each, so a run took 82 s to 119 s for 46 operating points. The comparator's NAND latch rests with both inputs high while STROBE is low, and Newton's method cannot leave its metastable point; `.nodeset` on the latch and larger iteration limits did not help, and with the comparator taken out of a copy the sweep converged directly. The sweeps now take five supply points each, 1.7 V to 1.98 V, and the worst departure is at an end of the range (0.00773 % at tt with 15 points and with 5, in 32 s against 69 s on a copy of a CI run's deck).

**Load-step marks every nanosecond.** The marks through the first microsecond of each load edge put a breakpoint every nanosecond, and those 2 us held about 9,000 of a run's 13,000 time points. With a breakpoint every 2 ns and the steps at 10 us and 50 us of a 90 us run, a copy of a CI run's deck at ff, 1.98 V read 138.07 mV of undershoot and 160.53 mV of overshoot, against 138.22 mV and 160.54 mV with 1 ns marks on the same schedule, in 22 s against 60 s. The load-step, short and whole-circuit benches now mark every 2 ns. Shortening the run from 130 us to 90 us alone saved little, and the settling windows still end 40 us after each edge. The power-down bench runs with a 50 ns ceiling on its step (27 s against 44 s, pd_pulse_recovery_us 2.00 us against 2.08 us). The same ceiling in the wake-up bench missed its overshoot peak (110.5 mV against 133.4 mV at tt, 1.98 V), so that bench keeps 20 ns.

**CI over its CPU budget.** A clean-clone CI run summed 13,442 CPU seconds, above the 10,000 that 120 minutes on a 2-core machine allow, and a run here with other work on the machine summed 14,746. Its run folders put trim_model and its comparator fault, load_step, load_step_offset, the comparator bench and regulation at the top. The trim logic as cells then cost about six times the co-simulation in the trim bench (163 s against about 27 s a run). The cuts: the sparse solver KLU in every transient bench of the whole macro (load_step at tt 112 s to 79 s a run, the undershoot moving by 3 uV, and 324 s to 136 s for the trim bench); the analog part alone in load_step, iq and startup, whose logic only holds the unfused code; trim_model in one ngspice process per sample, about 1.5 times cheaper (a DC sweep of the code fell back to gmin stepping at every code and cost more than the transient); the comparator fault judged on the first five samples at tt (row trim_mismatch_typical) instead of all 60 runs; the comparator bench with marks every 0.5 ns through the first 8 ns of each strobe edge and 50 ns steps elsewhere, in place of 2 ns steps throughout (593 s against about 1,100 s for its 30 samples, every offset the same as before); and the trim bench's reset released at 10 us, so that it stops at 85 us. A clean-clone CI run at commit a6d384b summed 7,150 CPU seconds and took 18.0 minutes on 8 cores, and doc/results.md lists each bench's run time.

**CPU sum over its budget again.** With the pass device and divider drawn, two clean-clone CI runs of the same design summed 9,861 and 10,763 CPU seconds on the 8-core machine. Identical benches varied by up to twice between the runs (load_step_offset 758 s to 1,690 s), while paired runs of one load step with the extracted divider and with its schematic differed by less than the 15 % by which repeated identical runs differ here. Most of the rise is therefore the machine's run-to-run variation on top of a budget that was already tight, and the budget stands open in signoff/pending until the benches are cut or a run held to two cores shows it.

**Rz at a tenth of its length is no fault.** A planted fault with the nulling resistor at 0.4 um instead of 4 um left at least 55 degrees of phase margin at every load and corner on the schematic, so the loop does not depend on Rz as closely as its first sizing assumed. The planted compensation fault is a Miller capacitor unit typed as 9.5 um for 29.5 um, which the phase_margin row catches.


**Ideal load pulled the unpowered rail below ground.** In the first whole-circuit run the 1 mA load was an ideal current source from t = 0, so during the supply ramp it drove VOUT to -5.8 V. VOUT was still rising when the search began, the first two decisions were taken on a low VOUT, and the trimmed output ended 3.3 % high. The whole-circuit and start-up benches now load the rail with a 15 kohm resistor (100 uA at 1.5 V) through power-up and add the current steps only once VIN is up.

**Divider bench read with a missing tap.** A missing tap node left the previous code's value in place, and the switch-path bench printed a full set of figures. Each path now starts at -1 and any path left there voids the run (fixture divider_no_tap.spice).

**Trapezoidal ringing read as a slow restart.** At the crossing of ff, -20 C, VIN 1.98 V the bias restart bench read 68 us and then 220 us, with the bias devices' currents back at their running values within 1 us. The meter currents rang from step to step after the clamp's edges under trapezoidal integration, and the 10 % band caught the ringing. The restart bench now integrates with Gear and reads 0.47 us there.

**Set-reset latch flipping under the default step control.** In the comparator bench the NAND latch was seen to flip for a few nanoseconds with both inputs idle, a numerical artefact. The comparator bench integrates with Gear and `trtol=1`.

**Double clock edges from the logic bridges.** With adc_bridge thresholds of 0.6 V and 1.2 V, every TRIM_CLK edge passed through the bridge's unknown state, and the logic saw 0 to X and X to 1 as two rising edges. The search ran twice as fast as designed and finished in 30 us. Both thresholds are now 0.9 V, so a pin is never unknown.

**Co-simulation lost after a second analysis.** A deck that ran `op`, then `dc`, then `tran` with the trim logic in d_cosim reported that the co-simulator had no inputs or outputs, and every logic output stayed low. Each bench that carries the logic now runs exactly one transient. The AC, noise and DC benches use babreg_analog with the code pins tied to the nominal code, since no logic acts there.

**Tian's method oriented the wrong way.** The first loop-gain formula, tried on a toy loop with a known return ratio of 5, gave -0.54 because the current was injected on the wrong side of the voltage probe. The project's loop bench injects on the drive side and is checked against a two-pole loop with a known margin in the measurement tests.

**Noise analysis without an AC source.** `.noise` aborts when its named input source has no AC value. The reference source of the noise bench carries `ac 1`.

**Icarus and $isunknown.** Icarus 13 returns 1 from `$isunknown` on a concatenation of known signals, so the first reset check of the trim logic failed with every output defined. The testbench reduces the outputs with XOR and compares against X instead.

**Mismatch seed placed too late.** A `.option seed` after the corner header, or `mc_source` in a control loop, draws the same mismatch again. Mismatch sweeps outside sign-off write one header per seed, with the seed ahead of the models.

**Comparator pair at half width is no fault.** A planted fault with the comparator's XM1 at half the width of XM2 (w=10, junction areas scaled with it) moved the offset from 0.05 mV to 0.15 mV in benches/comparator.sp at tt, because the narrower device also halves the capacitance of its drain, so both drains still fall together when the strobe fires. With w=10 and the full-width junction areas the offset was 8.2 mV, still short of the 12 mV to 18 mV, depending on where the code steps fall, that move the trimmed VOUT past 1 %. The planted fault is XM1 at a tenth of the width (w=2), which gives 56 mV in the same bench with its ramp widened to +75 mV, and a trimmed error of 2.3 % on two samples of `signoff sim signoff/babreg.toml trim_model --corner tt --samples 2`, where the offset search stops at the edge of its 32 mV range.

**Load step under-sampled.** benches/load_step.sp integrates with a 20 ns ceiling on the time step, while the enhancer rings for the first 50 ns of the load ramp. The same circuit with its step at 5 us instead of 40 us read 137.5 mV at tt with that ceiling, 143.7 mV with 5 ns and 146.4 mV with 2 ns. With 2 ns the extracted core gives 146.4 mV at tt, 141.3 mV at ss and 150.8 mV at ff (transistor_undershoot_mv of `signoff sim signoff/babreg.toml model_step --corner X`), so the 150 mV stretch goal is missed at ff. The model_step bench uses the 2 ns ceiling. In load_step.sp itself a 1 ns ceiling read 146.9 mV at tt against 145.9 mV with 20 ns, at 16 times the run time (`signoff sim signoff/babreg.toml load_step --corner tt --at vdd=1.7 --samples 0` on a copy with the ceiling changed). The load-step benches (load_step, load_step_offset and whole) now carry time-step marks, pulse sources of 250 periods that place a breakpoint about every nanosecond through the first microsecond of each load edge. With them load_step reads 147.2 mV at tt and 151.3 mV at ff in twice the run time, so the stretch goal is missed at ff by 1.3 mV.

**Shorter bias resistor for the amplifier's cascodes.** With VR1 at 0.75 V the pair was saturated again, but at ff, 85 C, 1.98 V and 100 uA the loop gain was still 49.0 dB: with GATE at VIN - 0.348 V the output cascode XM8C had 53 mV across it against a saturation voltage of 221 mV, while XM8A had 292 mV, because the 0.46 V that the bias resistor drops at ff's 5.7 uA sets XM8A's drain. Shortening the resistor from l=88 to l=50 lowered ea_gain at 10 mA to 2663 at tt and 1326 at ff, below its 1500, since the tail and XM8A lost their headroom too, and left the amplifier's gain at ff, 100 uA near 180. It was not kept.

**A tap alone could not fit both output devices.** With the output cascodes' gate moved to a tap at 3/4 of the bias resistor (`signoff sim signoff/babreg.toml ea_pair --corner ff --at vdd=1.98 --at vref=0.864 --schematic`), XM8A kept 100 mV above saturation and XM8C was 79 mV below it: at w=48 the two saturation voltages, 0.15 V and 0.18 V, do not fit in 0.35 V with margin. XM7, XM8A and XM8B went to w=96 l=3 and the output cascode to two w=96 l=3 copies (0.12 V each), with their gate at 3/8 of the resistor, which leaves 45 mV on the worse device at ff, 1.98 V, VREF 4 % low. The longer cascode also brought ea_gain at ff from 1439 with l=1.5 cascodes to 2676 (`signoff run signoff/babreg_core.toml`).

**Mirror cascode at the old density.** After the output cascode was widened, XM7C (w=24) ran at twice the output cascode's current density, so XM7's drain sat 42 mV lower than XM8A's and the mirror's error moved VOUT from 1.4387 V to 1.4305 V at ff with VREF 4 % low. XM7C is now one copy of the output cascode, and VOUT is back at 1.4387 V.

**The 10 mA plateau is not F B gm1 Rz.** Scaling Rz by 0.8 and Cc by 1.25 for the higher VR1 left 46.4 degrees at ss, -20 C, 1.98 V, 10 mA. Lowering Rz further raised the crossover instead of lowering it (3 kohm: 48 MHz and 46.8 degrees; 4 kohm: 44.6 MHz and 45.8 degrees; 5 kohm: 41.8 MHz and 45.1 degrees, `signoff sim signoff/babreg.toml loop --corner ss --at vdd=1.98 --at iload=10m`). Above the Rz-Cc zero at 10 mA the pass device closes its own loop through Cc and Rz, against its gate capacitance, and Rz with that capacitance is a pole near the crossover; the amplifier's current, F B gm1 Rz, is near -10 dB there. Removing the enhancer's high-pass capacitor from the extracted netlist moved the margin by 0.04 degrees, and zeroing the pass device's estimated gate and strap resistances by 0.3 degrees. A capacitor Cz across Rz (0.55 pF in two MIM units) shorts that pole: 80 degrees at ss, 1.98 V, 10 mA.

**Five Cc units at 100 uA.** With Cz and five Cc units, the margin at ff, 100 uA was 46.5 degrees at 1.98 V and 48.6 degrees at 1.7 V: the 1.26 MHz crossover sat on the steep part of the phase's recovery above the output pole. A sixth unit (10.5 pF) brings it to 60.2 degrees at ff, 1.98 V.

**Bank A switches at 0.75 V.** Bank A's taps moved from 0.6 V to 0.75 V with VR1, and its NMOS-only switches (nfet_01v8, w=3, l=0.15) gave an 813 kohm path at ss, -20 C, 1.7 V with VREF 4 % high (divider bench, limit 10 kohm), where the standard device is nearly off with its source at 0.78 V. Bank A now uses bank B's lvt transmission gates: 3.0 kohm there.

**Resistor tap on an odd segment count.** The layout script's resistor joins alternate ends of its straight segments and puts both terminals at the bottom, which is right only for an even count. A 3 and 5 segment split of the 88 um bias resistor shorted the tap, which LVS caught; the split is 2 x 16.5 um and 4 x 13.75 um.

**Latch-up spacing in the widened mirror row.** With the PMOS mirrors at two 48 um fingers the row grew wider and two of its diffusions sat more than 15 um from an n-tap (DRC LU.3). The row now has a tap between the bias devices and the mirrors.

**Cz as one MIM unit.** Cz first went into the capacitor column as a single 16 um unit, and LVS found both of its plates on nets of their own: the column's strap code had only been used for columns of several units. Two 11.5 um units connect as the other columns do.

**Handover check read the model's settling.** With the model's built-in typical values refitted to the changed core (`signoff sim signoff/babreg.toml model_step --corner tt` gives a VOUT-to-VFB lag of 204 ns, against 132 ns before), the logic bench failed three lanes with VOUT moving 0.15 mV to 0.17 mV "at the handover": TRIM_EN dropped at the last strobe, and the model was still settling on the searched code, which is the same code as the fused one. The bench now stops TRIM_CLK and waits its 2 us settling time before it drops TRIM_EN and takes VOUT, so its 0.1 mV check sees the handover alone; a fused code one step off still moves VOUT by about 5.6 mV.

**Bias cascode of the amplifier in triode at ff.** Reading every device of the amplifier and the enhancer in the ea_pair runs at ss, -20 C and ff, 85 C (`signoff sim signoff/babreg.toml ea_pair --corner X --at vdd=1.7,1.98 --at vref=0.864,0.936 --schematic`, each device's drain-source voltage less its saturation voltage) showed the bias diode's cascode XMB 133 mV into triode at ff, 1.98 V. Its drain-source voltage is its own source-gate voltage less the bias resistor's drop, and at ff the drop (0.46 V) is larger than that less its saturation voltage; it was so before this change too (66 mV across it). It still carries the reference current, and the tail and output mirrors copy XMBB through their own saturated cascodes, so no row moves, but the cell is not what it is drawn as. It was repaired later (below, under Error amplifier). The enhancer's sense devices M3 and M6 sit in triode at rest by design: each branch's reference outsinks or outsources its sense device, which holds X at VSS and Y at VIN.

**Start-up branch off in the weak state after a fast ramp.** The bias bench's new ramp figure (IB_EA within 10 % of its running value after VIN reaches its final value on a 10 us ramp) read 39.35 us at ss, -20 C, 1.7 V and 6.35 us at ss, 1.98 V on the cell as it was, against 5 us (`signoff sim signoff/babreg.toml bias --corner ss --at vdd=1.7,1.98`, before the change). SENSE never rose above 0.22 V: the stack that charged it was fed from PG with its gates on NG, and after the ramp PG - NG was about 1.0 V, below the threshold of a long regular-Vt device at ss, -20 C, while XMK, a full copy of XM1, sank the few hundred pA that the loop carried at NG = 0.3 V. Three versions followed. The stack fed from VIN with its gates on PD carried 97 nA to 208 nA once running (tt to ff, 85 C, 1.98 V), against the 100 nA of the startup_branch row. Fed from PG with its gates on PD and XMK cut to a twentieth of XM1, it settled in 2.55 us at ss, 1.7 V and carried 68 nA at ff, but that current leaves the loop's PMOS diode and so unbalances the beta multiplier: IB_EA rose from 5.67 uA to 5.96 uA at ff, 1.98 V, and the loop's DC gain at ff, 1.98 V, 100 uA fell from 61.0 dB to 60.1 dB against the 60 dB of loop_gain_dc (`signoff sim signoff/babreg.toml loop --corner ff --at iload=100u --at vdd=1.98`, 60.99 dB with the stack removed). The stack is now fed from VIN through a device gated by PD, with three l=20 devices on NG, so it conducts while NG is low and its current never enters the loop's branches: IB_EA is 5.67 uA at ff again, the branch carries at most 48.6 nA once running, the ramp figure is 0 us at every corner (the bias is within 10 % before the ramp ends), the loop gain is back at 61.0 dB, and the startup row at ss is 5.6 us against 48.1 us before.

**Clamp-based restart bench.** The old restart bench clamped NG to VSS and PG to VIN, which also charged SENSE, so it read 0.75 us on the cell that stalled for 38 us after a ramp. The bench now restarts from 20 us of power-down, and the ramp is the bias bench's. A copy with the start-up stack's gates on PDB instead of PD, which leaves the start-up off while running, reads the whole 220 us window.

**Pass-gate pull-up leaked at ff.** The GATE pull-up of the power-down mode first went in as w=4 l=0.15. Its off-state leakage at ff, 85 C lowered the amplifier's gain at 10 mA from 2676 to 1630 on the drawn core (core_gain bench), 9 % above the 1500 of ea_gain. At l=0.5 the same bench reads 2535 on the schematic, and the device still pulls GATE to VIN well within a microsecond.

**Pass gate behind VIN on a ramp in power-down.** With the GATE pull-up at w=2 l=0.5 (standard threshold), a 50 us VIN ramp with PD high drew 115 uA from VIN at tt and lifted VOUT to 264 mV near VIN = 1 V (power_down bench, extracted core): below about 0.9 V the pull-up was off, GATE lagged VIN, and the pass device conducted into the discharge switch. A w=4 l=0.15 device kept up (8 uA) but cost the amplifier its gain at ff, as above. The pull-up is a pfet_01v8_lvt at w=4 l=2, which conducts from a lower VIN and leaks little: 6.6 uA and 75 mV on the same run, and ea_gain at ff 2516 on the schematic against 2535 without it.

**Enhancer pull-up against the wake-up ramp.** With Y left free during a wake-up, the pull-up branch reads the rising VOUT as an overshoot and holds the ramp back: 15.6 us at ss, -20 C, 1.7 V on the wakeup bench (schematic) against 8.5 us with the hold. The hold (HOLD, from the enhancer amplifier's boost against a copy of the IB diode) keeps Y at VIN while VOUT is well below its target and releases before it gets there, and during a load step it keeps the pull-up idle through the droop.

**Wake-up overshoot on the drawn core.** With the hold's reference at one unit of the IB diode (1 uA, three times the boost's rest current), the wakeup bench on the extracted core read 147 mV of overshoot at tt, 1.7 V and 181 mV at tt, 1.98 V at 100 uA, against 81 mV on the schematic, because VOUT ramps at about 1.4 V/us and the hold released about 100 mV late. Two units (2 uA) release it earlier: 110.6 mV at tt, 1.98 V, with the wake-up at 5.3 us. Three units left 6.4 mV but took 9.7 us at tt, since the pull-up then holds the last part of the ramp back.

**Start-up overshoot with the first hold.** The same 1 uA hold reference also failed the startup_overshoot row in a full sign-off run: 158.8 mV at tt on the 10 us ramp against 150 mV, because the faster bias start let VOUT rise as fast as on a wake-up. With the final 1.5 uA reference the row reads 75.7 mV at tt and at most 86.1 mV (ff).

**Trim model bench with the new port left open.** After PD was added to the trim logic and the model, the trim_model bench's generated testbench still instantiated both without it. The open input read as unknown, the search never left reset, and every run stopped with "search did not finish", so the trim_mismatch row gave no value in that sign-off run. Both instances now tie PD low.

**Layout rule checks on the new devices.** In the drawn core, the first placement of the power-down devices shifted a PMOS row so that a p-diffusion lay more than 15 um from a well tap (LU.3), and the kit's metal1 landing under a metal1-to-metal2 via crossed the 0.44 um contact pitch of the l=0.15 devices, which Magic's DRC flagged as metal1 spacing. A tap was added between XM7C and XM8C/D and the landing now runs along the stub. The second unit of the hold reference later pushed the enhancer's IB row past LU.3 again, and it now sits past that row's second tap.

**Fuses that followed TRIM_CODE.** The whole-circuit bench modelled the fuses as resistors from TRIM_CODE to FUSE_CODE. Power-down resets the search and with it TRIM_CODE, so the bench's fuses would have followed it to the nominal code. They are now sampled while TRIM_EN is high and kept on capacitors, as blown fuses would be.

**A trim run that did not trim.** In the CI run of an earlier landing the trim bench at ss with VREF 4 % low printed a trimmed error of 4.0874 %, exactly the untrimmed error, so the divider kept the nominal code to the end; every other corner and the earlier clean-clone runs read 0.13 %. The same deck rerun 36 times more read 0.130 % every time, 16 of them at once on 8 cores and four with glibc's FMA and AVX code paths switched off. At that time the trim logic ran in Icarus through ngspice's d_cosim, in a thread of its own beside ngspice. ngspice's Icarus shim hands over between the two threads through condition variables that it waits on without a predicate loop, so a spurious wake-up can let the two sides run out of step. That is the one part of the run that reruns could not vary, and it is the most likely cause, but the failure was never reproduced. The co-simulation was removed. Every bench now simulates the flow's routed netlist of the trim logic as the PDK's standard cells, so a run is a pure function of its deck, and the trim bench at ss with VREF 4 % low, run twice, prints identical figures (doc/records.md).

**The power-down benches on broken copies.** Each new bench was run once on a copy with a slip that it must catch, so that a bench which cannot fail is not mistaken for a pass. The bias bench's ramp figure read 39.35 us on the cell before the start-up change (above). The restart bench read its whole 220 us window with the start-up stack's gates on PDB. The wakeup bench read its whole 60 us window with the amplifier's a1 clamp gated by PDB, which holds the mirror off while running (ss, 1.7 V, schematic). The power_down bench reads 57.2 uA at tt with the start-up branch ungated, the planted fault startup_ungated. The whole-circuit bench read a final error of 4.09 % on a copy of the trim logic that left the divider on the reset search code instead of FUSE_CODE while the wake-up hold was set, with the fused code right before the power-down (tt, extracted core). The logic bench fails 22 checks with the logic that only gated the search with PD.

**Wake-up and recovery benches passed a rail that never came up.** Rerun on a copy with PD held high, the wakeup bench read 0 us: the rail settled at 27 uV and stayed within 1 % of that. The same held for the power_down bench's recovery, which compared VOUT with its own running value. Both benches now also require each settled value, and in power_down the rail at the end, to lie within 5 % of the nominal code's output, and report the whole window otherwise: the held copy reads 60 us, and a known-answer case with the rail held at VSS (tests/cases/rail_held_down.spice) checks it. The PD sources of the new benches also gained 50 ohm of source resistance.

