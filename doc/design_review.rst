Design review
=============

The plan of babreg was reviewed before design by reading the requirements and the plan, working concrete cases through it by hand (R1 to R11). A second reading of the plan raised four more cases (S1 to S4). Each row gives the failing case as it was found, its severity, the fix or the reason for none, and the bench or run that covers it now. Rows marked open stand in ``signoff/pending``. The design as built was read again after the first circuit landed (C1 to C9), and each of those rows names the bench that now covers its fix. Figures of the R rows that no sign-off bench printed at the time come from the first bring-up. The block benches in benches/ (bias, bias_restart, core_gain, ea_swing, sre, pass, divider, comparator) now print them at every corner. The design was reviewed once more after every row was met on the drawn core (D1 to D4), with the plan for the power-down mode and the repairs (P1 to P5); the rows below hold the findings that have been built, D3 among them with the drawing of the pass device and divider. The plan for the protection blocks and for the trim logic as the PDK's cells was reviewed too (E1 to E5). T1 is the trim run that did not trim, E1 to E3 are built with the logic as cells, and E4 and E5 with the current limit and power-good blocks.

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 28 15

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Two high-impedance stages ahead of the pass device with one Miller capacitor put the crossover at 15 MHz to 90 MHz, far above the 4 MHz output pole at 100 uA, so the phase margin was near zero.
     - blocks phase margin and undershoot
     - The error amplifier is a single-stage current-mirror OTA with a push-pull output at GATE, the only high-impedance node. Cc is 7 pF with a 4.9 kohm nulling resistor.
     - ``loop`` bench, row phase_margin at 100 uA, 1 mA and 10 mA, every corner
   * - R2
     - The enhancer amplifier, compared against a 6 mV trigger, turned the pull-down branch on at rest in 10 % to 20 % of parts, so M10 outsank the error amplifier and an uncompensated loop took over.
     - risks quiescent current, phase margin, undershoot
     - M4 has its own rest bias and each branch keeps a rest margin near 1.9 (1.45 at 4 sigma of branch mismatch). The amplifier feeds M4's bias diode at DC (see S2 and S3).
     - ``sre`` bench over 10 mismatch samples, rows m10_rest, m8_rest and the enhancer's rest margins
   * - R3
     - A comparator search truncates, so the error is 0 to -1 step rather than half a step, and kickback onto the VTRIM pad adds a fixed 4 mV.
     - risks trim accuracy
     - VTRIM is forced half a step high (1.50281 V), and both comparator inputs pass through identical 40 kohm and 1 pF low-passes.
     - ``trim`` bench at reference -4 % and +4 %, every corner; ``whole`` bench
   * - R4
     - A span of -6.0 % to +5.625 % left 1.46 % beyond what a reference 4 % low needs.
     - risks trim over mismatch
     - The span is +6.0 % to -5.625 % (VOUT = 1.5 V x (1 - 0.00375 k)).
     - ``trim`` bench at -4 %; the mismatch model is not built yet (pending)
   * - R5
     - At ss, -20 C, 1.7 V with the reference 4 % high, the input pair and tail needed 1.724 V.
     - risks trim accuracy and regulation at ss
     - pfet_01v8_lvt pair at L = 0.5 um in weak inversion with a tail cascode.
     - ``trim`` bench at ss with +4 %
   * - R6
     - A 300 kohm string put too much noise and a 5 MHz pole behind the amplifier input.
     - risks noise, phase margin
     - 150 kohm string with at most 3.6 kohm (bank A) and 5.0 kohm (bank B) per switch path at ss, -20 C.
     - ``noise`` bench at tt and ss; ``loop`` bench
   * - R7
     - Bank B passes 0.9 V, where standard transmission gates are off when cold.
     - risks undershoot at ss
     - Bank B switches are nfet_01v8_lvt and pfet_01v8_lvt transmission gates.
     - Switch-path resistance run at ss, -20 C (5.0 kohm); ``load_step`` at ss
   * - R8
     - A plain amplifier gain near 200 left the loop gain too low for 40 dB of supply rejection at 1 kHz and 10 mA.
     - risks PSRR
     - Cascoded mirrors give a DC gain of 3536 at tt and 2284 at ff.
     - ``psrr`` bench, every corner
   * - R9
     - A 5 uA gate pull-up left a 50 us supply ramp in dropout at ff, 85 C until the load pulled VOUT back.
     - risks start-up
     - The push-pull output pulls the gate up with twice its tail current.
     - ``startup`` bench, 50 us and 1 ms ramps, every corner, with the start-up overshoot printed
   * - R10
     - RST_N and TRIM_EN reached the search unsynchronised.
     - minor
     - Two-flop synchronisers, asserting at once and releasing on TRIM_CLK.
     - ``logic`` bench, with RST_N released at six phases and TRIM_EN raised at three phases of TRIM_CLK, each a full search on the model
   * - R11
     - The plan's settling estimate after a code step was wrong by a factor of 1000.
     - minor
     - One bit per two TRIM_CLK cycles, 55 us for the search.
     - ``trim`` and ``whole`` benches
   * - S1
     - With TRIM_CLK stopped, a low TRIM_EN did not reach the code select through its clocked synchroniser, so a part could power up on the search code, or pass its fuse check on the search code.
     - blocks the fused product
     - A low TRIM_EN clears its synchroniser at once, and the raw pin also gates the code select and STROBE, so FUSE_CODE drives with no clock or reset.
     - ``logic`` bench, at power-up with the synchroniser held set and at the handover with TRIM_CLK stopped
   * - S2
     - An AC-coupled enhancer amplifier has no DC load, so 16 mV of offset rails its output, and at the low rail it can no longer raise M4 on a droop.
     - risks undershoot over mismatch
     - The amplifier output is a current into M4's own bias diode, coupled at DC, so its node has a defined level and 16 mV moves M4's rest current by about 15 %.
     - ``load_step_offset`` bench at +16 mV and -16 mV, row undershoot_offset
   * - S3
     - After an overshoot, a high-pass between the amplifier and M4 delivers the amplifier's recovery as a false droop and can kick VOUT again and again.
     - risks settling after a step
     - No capacitor sits between the amplifier and M4, so there is nothing to store the recovery.
     - ``load_step`` bench, row load_settling (VOUT steady after each step)
   * - S4
     - Up to 2 uA of M10 rest current must be supplied through the error amplifier's transconductance, costing up to 39 mV of VOUT and most of the trim range.
     - risks trim range
     - The rest margins keep M10 below 1 nA at rest over mismatch, far inside the 0.1 uA that the trim range allows.
     - ``sre`` bench, rows m10_rest and m8_rest over 10 mismatch samples
   * - C1
     - Held at zero current and released with VIN steady, the bias stayed off for 2 ms at tt and ss, because it started only from a VIN edge.
     - blocks start-up
     - A start-up branch senses the zero state continuously and is switched off by a copy of the running current. It restarts in 0.6 us at tt, 0.75 us at ss and 0.58 us at ff and draws at most 0.13 nA once running. The cell it replaced stayed off for the whole 220 us window at tt and ss.
     - ``bias_restart`` bench, row bias_restart (at most 20 us); ``bias`` bench, rows bias_ea, bias_sre and startup_branch, every corner
   * - C2
     - The start-up row could not fail: its band followed the bench's own late average and opened only when the ramp ended.
     - risks start-up
     - The band is 1 % around 1.5 V, timed from VIN crossing 1.7 V, over 10 us, 50 us and 1 ms ramps, with the bias current checked at the end of each hold and the start-up overshoot bounded. With VREF at 0.6 V the rail settles at 1.0 V and the bench reads 256 us, where the old bench read 0 us.
     - ``startup`` bench, rows startup, startup_overshoot and startup_bias, every corner
   * - C3
     - At VREF 0.9 V the nominal code already gives 1.4985 V, so a search that never ran passed the whole-circuit row, and the fuse handover never ran on transistors.
     - risks whole, trim
     - The whole-circuit bench runs with VREF 4 % low, checks TRIM_DONE and the searched code against the code that the divider law gives, then stops TRIM_CLK, drives FUSE_CODE from TRIM_CODE, drops TRIM_EN, and takes a load step and the final VOUT on the fused code. Held once with RST_N low, the run fails because TRIM_DONE never rises (``signoff sim signoff/babreg.toml whole --corner tt`` on a copy of the bench).
     - ``whole`` bench at tt, rows whole, whole_done, whole_code and whole_undershoot
   * - C4
     - The divider (3 um), the reference divider (1 um), the bias resistor and the comparator's filters (0.5 um) used res_high_po widths that the PDK cannot draw.
     - risks trim, regulation, quiescent current once drawn
     - Every res_high_po is at 0.35, 0.69, 1.41 or 2.85 um with refitted lengths. cells/gen_divider.py checks every tap ratio at tt, ss and ff from -20 C to 85 C (worst 5.5e-4) and writes no netlist past 1e-3. The trim error at ss is 0.002 % at +4 % and 0.135 % at -4 %.
     - ``trim`` bench at -4 % and +4 %, every corner; ``divider`` bench, row divider_switch (6.34 kohm worst, at ss); ``iq`` at tt
   * - C5
     - Comparator offset sigma 2.14 mV over 30 samples, whose 95 % upper bound is above 2.5 mV.
     - risks comparator_offset
     - The input pair went from 8 um2 to 20 um2, which gives a 30-sample sigma of 1.36 mV.
     - ``comparator`` bench, row comparator_offset, 30 samples
   * - C6
     - At 10 mA the loop crosses 0 dB near 47 MHz on a plateau set by Rz, and the bench read only the first crossing.
     - risks phase margin on the extracted core
     - The loop bench scans every 0 dB crossing and prints the worst margin as pm_deg, with the last crossover, the number of crossings and the gain margin. Its measurement tests include a loop that crosses three times, once with the worst margin first and once last.
     - ``loop`` bench, rows phase_margin, gain_margin and phase_margin_mismatch (10 samples at 10 mA)
   * - C7
     - The figures quoted for the amplifier's gain, the divider's switch paths, the enhancer's rest margins and the bias currents came from block benches that were not kept.
     - risks every claim built on them
     - Each block's shortest bench is kept with its rows. The amplifier's gain at 10 mA fell to 1123 at ff on the extracted core after its bias was doubled, so its PMOS cascode drop was raised to 0.35 V and its PMOS mirror lengthened to l=3, which gives 3477 at ff and keeps the regulation row at the range crossings. The enhancer's margins are measured as the fall or rise of VH before an output device passes 1 uA. Each new bench was broken once on a copy: the pass device at a tenth of its fingers gives 2.0 mA against 15 mA at ss (pass_drive), the output cascode XM8C gated from yb instead of IB leaves 1.88 V of headroom at ff (ea_swing_high), the amplifier before its repair gives 1123 at ff (ea_gain), and the measurement tests run each bench on circuits with known answers.
     - ``core_gain``, ``ea_swing``, ``sre``, ``pass``, ``divider`` and ``bias`` benches, every corner, and 10 mismatch samples for the enhancer's margins; the crossings in doc/crossings.md
   * - C8
     - Output noise 54.6 uVrms against the 40 uVrms stretch, led by the error amplifier.
     - stretch
     - The amplifier's bias was doubled and its pair's area doubled, which gives 44.0 uVrms at tt and 42.6 uVrms at ss. A reference divider four times lower in impedance gave 41.6 uVrms and 40.3 uVrms but loads VREF with 30 uA, three times its budget, and was not kept. The attempts are recorded in doc/attempts/noise_stretch.md, and the stretch row stays listed as missed.
     - ``noise`` bench at tt and ss, row noise_stretch
   * - C9
     - Runs outside sign-off used ngspice without the kit's ``set ngbehavior=hsa``, under which multi-finger devices did not scale with nf.
     - risks every figure taken outside sign-off
     - The measurement tests and the plot script write the kit's .spiceinit into their run folders. Under it w=8 nf=4 carries 4.00 times a w=2 unit and the 200-finger pass device 200 times one finger. The failure note, the enhancer's header comment and the open item on finger scaling are corrected, and the plots are rerun.
     - measurement test on tests/cases/finger_scaling.sp; ``pass`` bench, row pass_drive, every corner
   * - D1
     - At ff, 85 C the error amplifier's input pair was in triode (45 mV across it against a saturation voltage of 74 mV), so the output noise at 1 mA was 88.9 uVrms against 42.8 uVrms at tt and the loop gain 44 dB at 300 uA.
     - risks noise at ff, regulation and trim accuracy at light load
     - VR1 is 5/6 of VREF (0.75 V), which also cuts the noise gain from 2.5 to 2.0; bank B follows (P1). On the extracted core the pair keeps 66.6 mV above saturation at ff, 1.98 V with VREF 4 % low, the tail keeps 0.45 V at ss, 1.7 V with VREF 4 % high, the noise at ff is 34.7 uVrms, and the loop gain is at least 61.0 dB at every load, corner and end of VIN (signoff run signoff/babreg.toml). The same ea_pair bench on the design before the repair reads -43.1 mV for the pair and -167.1 mV for the output side at ff, 1.98 V with VREF 4 % low (`signoff sim` with the bench added, on a checkout of that design, schematic).
     - ``ea_pair`` bench, rows ea_pair_margin (VREF nominal and 4 % low, 1.7 V and 1.98 V) and ea_tail_headroom, every corner; ``noise`` bench, row noise_hot at ff; ``loop`` bench, row loop_gain_dc; the crossings in doc/crossings.md
   * - D2
     - The loop bench ran only at each corner's own VIN, and at ss, -20 C, 1.98 V, 10 mA the margin was 46.6 degrees with a 42 MHz crossover.
     - risks phase margin over the VIN range
     - At 10 mA the loop above the Rz-Cc zero is the pass device's own loop through Cc and Rz, with a pole of Rz and the gate capacitance near the crossover (doc/failures.md). Cz, 0.55 pF across Rz, removes it, and a sixth Cc unit moves the 100 uA crossover below the output pole's resonance. The worst margin is now 59.1 degrees (ff, 100 uA), and at 10 mA, 1.98 V it is 80 degrees or more at every corner.
     - ``loop`` bench, row phase_margin_supply at VIN 1.7 V and 1.98 V, 100 uA, 1 mA and 10 mA, every corner
   * - D3
     - The pass device's gate wiring, which loads GATE at the 10 mA crossover, is an estimate, and the divider's 504 units and switch trees are a schematic.
     - risks phase margin and undershoot once drawn
     - The pass device and the divider are drawn, each by its own script with a configuration of kind analog, and every macro bench simulates their extractions (layout/reduce.py folds the pass device's identical fingers and reduces the divider's coupling, doc/failures.md). GATE carries 164 fF of drawn wiring against the estimated 50 fF. On the three drawn blocks the worst phase margin is 58.5 degrees (ff, 100 uA, 1.98 V) against 59.1 before, and at 10 mA it rose by 2.3 to 2.5 degrees at 1.98 V. The undershoot moved by 0.8 to 0.9 mV and the overshoot by 1.0 to 1.4 mV. The divider's string capacitance delays VFB and VFB1 behind a fast VOUT ramp, so the wake-up overshoot rose by 11 to 31 mV, to 133.4 mV at tt, 1.98 V against 150 mV, and the start-up overshoot on the 10 us VIN ramp at tt from 42.3 mV to 83.5 mV. The tap ratios hold to 7.3e-5 of their design at every corner (signoff run signoff/babreg.toml, inputs 413c37b8e78c, and the blocks' own configurations). On a copy with one tap step (XR250) drawn at three times its length, tap_ratio reads 1.8e-3 at tt and misses, and at one and a half times it reads 4.5e-4 (`signoff sim signoff/babreg_divider.toml divider_ratio --corner tt --schematic`).
     - ``signoff run`` of signoff/babreg_pass.toml (pass_drive) and signoff/babreg_divider.toml (tap_ratio, and the planted tap slip caught by LVS); every row of signoff/babreg.toml on the extractions
   * - P1
     - With VR1 at 0.75 V and bank B left at 1.5 times bank A's ratio, VFB1 would sit 225 mV above VR2 and rail the enhancer's amplifier.
     - blocks undershoot
     - Bank B is 1.2 times bank A's ratio (VREF / VR1), regenerated by cells/gen_divider.py with its ratio checks at tt, ss and ff over -20 C to 85 C (worst 2.4e-4). Bank A's NMOS-only switches gave 813 kohm at ss, -20 C when passing 0.78 V, so bank A now uses bank B's lvt transmission gates: 6.3 kohm worst path (bank B, ss).
     - ``divider`` bench, row divider_switch, every corner; undershoot_offset and the enhancer's rest margins
   * - P2
     - Above the Rz-Cc zero the 10 mA loop was taken to be F B gm1 Rz, so a higher VR1 would raise the plateau and the crossover.
     - blocks phase margin
     - Scaling Rz by 0.8 and Cc by 1.25 left 46.4 degrees at ss, 1.98 V, 10 mA, and lower Rz raised the crossover, because the plateau is the pass device's own loop (D2). The fix is Cz with Rz at 4 kohm and Cc at 10.5 pF.
     - ``loop`` bench, rows phase_margin and phase_margin_supply
   * - P5
     - Restoring the pair gives back at most 11.6 dB of the loop gain at ff, light load; the rest is lost in the amplifier's PMOS output side with GATE at VIN - 0.35 V.
     - risks the loop-gain row and PSRR at ff
     - XM7, XM8A and XM8B are w=96 l=3, the output cascode two w=96 l=3 copies with XM7C one copy, and their gate sits on a tap at 3/8 of the bias resistor, so both keep at least 51.7 mV above saturation at ff, 1.98 V with GATE at VIN - 0.345 V; the amplifier's gain at 10 mA is 2676 at ff.
     - ``ea_pair`` bench, row ea_output_margin; ``core_gain`` bench, row ea_gain; ``loop`` bench, row loop_gain_dc, every corner
   * - D4
     - After a 10 us VIN ramp at ss, -20 C the bias sat in a weak state for about 38 us (NG creeping from 0.29 V to 0.5 V, IB_EA near zero): its start-up branch had switched off at the first subthreshold current. The restart bench clamped PG to VIN, which charged the branch's sense node, so it could not see the state.
     - blocks wake-up, risks start-up
     - The start-up stack is fed from VIN through a device gated by PD, with its other gates on NG, and XMK, which turns it off, is a twentieth of XM1, so the branch stays on until the loop runs near its working point, carries at most 48.6 nA once it does (ff, 1.98 V), and never adds to the loop's own branches. The new ramp figure read 39.35 us at ss, 1.7 V on the cell before the change and reads 0 us at every corner now; the restart bench starts from 20 us of power-down, and the startup row at ss fell from 48.1 us to 5.6 us.
     - ``bias`` bench, row bias_after_ramp at VIN 1.7 V and 1.98 V, every corner (ss, 1.98 V is the crossing of ss, -20 C and high supply); ``bias_restart`` bench, rows bias_restart and bias_restart_cold; ``startup`` bench
   * - P3
     - A power-down during a search restarted it from the nominal tap on PD falling, so its first decision fell inside the wake-up and TRIM_DONE rose on the top code.
     - blocks trim accuracy in that sequence
     - PD resets the search at once, and a hold that PD sets keeps it in reset after PD falls until TRIM_EN or RST_N has been seen low on two clock edges. FUSE_CODE drives the divider meanwhile. A copy of the logic whose PD only gated the search fails 22 checks of the logic bench.
     - logic bench, cases of PD in mid-search (VOUT collapsing and waking, then a new search after TRIM_EN toggles), PD from power-up and PD with TRIM_EN low; reset test; ``whole`` bench with 30 us of power-down after the fuse handover
   * - P4
     - On a wake-up the enhancer's pull-up branch would read the rising VOUT as an overshoot and hold the ramp near the amplifier's pace, and the enhancer amplifier's boost would drive the pull-down hard until VOUT reached its target.
     - risks wakeup
     - HOLD, the enhancer amplifier's boost against 1.5 units of the IB diode, holds Y at VIN while VOUT is well below its target and lets go before it gets there, so the pull-up catches the end of the ramp. Without the hold the wake-up took 15.6 us at ss, 1.7 V (schematic); with it the worst wake-up is 7.82 us (ss, 1.7 V, 100 uA) and the worst overshoot 95.9 mV (tt, 1.98 V). The budget is in the datasheet.
     - ``wakeup`` bench, rows wakeup, wakeup_overshoot and wakeup_supply at 100 uA and 10 mA, VIN 1.7 V and 1.98 V, every corner; ``power_down`` bench, rows pd_recovery, pd_current, pd_current_hot, pd_vout, pd_discharge and pd_ramp_rail
   * - T1
     - One CI run read the trim bench at ss with VREF 4 % low as 4.0874 %, the untrimmed error: the search never moved the code. 36 reruns of the same deck read 0.13013 % every time. The trim logic ran in Icarus through d_cosim, whose shim hands over between ngspice and the VVP thread through condition variables with no predicate loop, the one part of a run that reruns cannot vary.
     - blocks trim_accuracy and whole (a run is not a function of its deck)
     - The co-simulation and its XSPICE bridges are gone. `make rtl` takes the RTL through the flow once and flow/netlist.py writes the routed netlist as the PDK's cells, which the macro instantiates between the comparator's buffer and the code drivers.
     - ``trim`` bench, every corner and both reference errors, rows trim_accuracy, trim_code and trim_done; ``whole`` bench; the trim bench at ss with VREF 4 % low run twice with identical figures (doc/records.md)
   * - E1
     - The routed logic in the whole bench at tt with `tran 10n 320u 0 100n`: TRIM_DONE never rises and the step counter jumps from 7 to 12. With 100 ps edges the B-source that stops TRIM_CLK jumps without a breakpoint and flips wake_hold, so TRIM_CODE reads 0.
     - blocks trim_accuracy and whole on transistor logic
     - TRIM_CLK comes from pulse sources, stopped in the whole bench by its pulse count, and seven mark sources put a breakpoint every 0.2 ns from 1.5 ns to 7 ns after each rising and falling edge. Marks 1 ns apart were not enough (doc/failures.md). Every run that contains the logic checks TRIM_DONE and the code it ends on.
     - ``trim`` bench, rows trim_code and trim_done at every corner and both reference errors; ``whole`` bench, rows whole_done and whole_code; the trim bench without its marks (doc/records.md)
   * - E2
     - The benches would simulate a netlist of their own while the macro places the flow's routed block, with port buffers, a clock tree and hold buffers, so the macro's LVS would compare something no bench ran.
     - blocks the macro's LVS, risks trim
     - The flow's final netlist, 6_final.v, converted to SPICE, is what the benches simulate, with its ports in the RTL's order and each cell's pins in the order of the PDK's own definitions. The converter stops on a cell, pin or port it cannot map.
     - ``trim`` and ``whole`` benches on build/rtl/babreg_trim.spice; known-answer tests of flow/netlist.py; the macro's LVS once it is drawn
   * - E3
     - CI summed about 13,400 CPU seconds, above the 10,000 that 120 minutes on 2 cores allow, and the logic as cells costs several times the co-simulation's run time.
     - blocks landing on a 2-core machine
     - The CPU time of every bench was read first (doc/failures.md). The transient benches of the whole macro use the sparse solver KLU, load_step, iq and startup run the analog part alone because their logic only holds the unfused code, the trim bench releases its reset at 10 us and stops at 85 us, trim_model runs each sample in one process, the comparator bench takes short steps only around its strobe edges, and the comparator fault is judged on five samples at tt. The run time of every bench is in doc/results.md.
     - CPU sum of a clean-clone CI run, in README
   * - E4
     - Current limit: with the sensed 10 mA at most half the trip, the trip is at least 20 mA, and with the short held to 40 mA the window is 2 to 1, while the constant-gm bias spreads 1.93 to 1 over the corners. A 1 ohm short holds VOUT below 40 mV, where no cascode can hold the sense drain at VOUT, and the sense ratio drifts by 1.18 to 1.27 times there, so the held current at ff would reach about 49 mA.
     - blocks short_current
     - The trip is set against VREF, not the bias: the sensed current flows into a res_high_po (about 12 kohm) whose voltage a PMOS pair compares with VREF. The plan's VREF across 31.6 kohm to 38.7 kohm would have given a trip near 10 mA with a 1/400 sense device (doc/failures.md). A level shift and a cascode hold the sense drain at VOUT, and foldback below about 0.5 V of VOUT pulls the reference down, so the held current sits well below the trip. The excess is mirrored onto GATE as a pull-up.
     - ``short`` bench at every corner and VIN 1.7 V and 1.98 V: rows short_current, limit_ripple (1 ohm and 20 ohm, the 20 ohm load in limit at every corner), short_release, short_release_overshoot and limit_headroom; ``limit`` bench, row limit_trip; ``wakeup`` bench into 150 ohm, row limit_wakeup; planted fault ilim_sense_wide. In signoff run signoff/babreg.toml, inputs 52b884d4e873, the short holds 23.4 mA to 27.1 mA, the trip is 30.9 mA to 35.5 mA and the headroom at least 28.3 mA.
   * - E5
     - Power-good compares VFB with a tap of VREF, so both scale with VREF. With VREF ramping after PD falls, a rail at a third of its value reads good. After a 200 ns PD pulse VOUT empties in about 0.2 us while a 2 us RC still holds PGOOD high.
     - risks pg_wake
     - PD clears the RC at once, and the RC is 0.8 us with the Schmitt trigger's threshold. A check of VR1 against a threshold from the bias could not serve: after the RC and the ramp's slope it would need a threshold within 0.64 V to 0.70 V of VR1 at every corner. PGOOD is instead held low while a copy of VR1 through a 2 us RC lags VR1 by more than 8 % less 22 mV, which a reference that is still ramping from 0 (or absent) always does.
     - ``wakeup`` bench at every corner and VIN 1.7 V and 1.98 V, with a third wake-up whose VREF ramps from 0 over 20 us after PD falls: rows pg_wake and pg_wake_early; ``power_down`` bench's 200 ns PD pulse: rows pg_pulse and pg_power_down; ``load_step``: pg_steps; ``short``: pg_short; ``pgood`` bench: pg_deglitch, pg_current, refdiv_tap; planted fault pgood_no_deglitch. In the same run PGOOD is never high below 90 % in any of the three wake-ups at any corner, and rises at most 1.73 us after VOUT passes 92 %.

