# babreg datasheet

babreg is a capless 1.5 V low-dropout regulator hard macro on SKY130 for digital and clock rails, and its only output capacitance is the 100 pF of MIM that the rail already carries. A slew-rate enhancer senses VOUT through a high-pass and drives the pass gate on a load step, and a StrongARM comparator with a successive-approximation search finds the divider code that you fuse in production.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VIN | supply | 1.7 V to 1.98 V | Input supply, also for the comparator and the trim logic |
| VSS | ground | 0 V | |
| VOUT | output | 1.5 V | Regulated output, 100 uA to 10 mA, 100 pF of MIM on the rail |
| VREF | input | 0.9 V within 4 % | Reference, loaded by the reference divider only |
| VTRIM | input | 1.50281 V | Tester target, forced during trim only |
| TRIM_CLK | input | VIN levels, 200 kHz | Trim clock |
| TRIM_EN | input | VIN levels | High: the search drives the divider code. Low: FUSE_CODE drives it, with or without a clock. |
| RST_N | input | VIN levels | Resets the search, low active. Asserts at once and releases on TRIM_CLK. While it is low, FUSE_CODE drives the divider and TRIM_CODE and TRIM_DONE read 0. |
| PD | input | VIN levels | Power-down, high active, asynchronous. High: the macro draws leakage only, VOUT is discharged and the search is reset. Low: VOUT is back within 1 % within the wake-up time. |
| FUSE_CODE[4:0] | input | VIN levels | Fused code k, two's complement |
| TRIM_CODE[4:0] | output | VIN levels | Result of the search, same encoding, for fusing |
| TRIM_DONE | output | VIN levels | High once the search has finished |
| PGOOD | output | VIN levels | Power-good, high while VOUT is above 92 % of its trimmed value and VREF is steady (Power-good) |

## Operating conditions

| Parameter | Range |
|---|---|
| Supply VIN | 1.7 V to 1.98 V |
| Load current | 100 uA to 10 mA |
| Temperature | -20 C to 85 C |
| Rail capacitance | 100 pF of MIM on VOUT |
| VREF | 0.9 V within 4 % |
| Load during trim | 1 mA |
| TRIM_CLK during trim | 200 kHz |

## Electrical characteristics

Every electrical figure in this datasheet comes from ngspice, with the drawn core (error amplifier, compensation and slew-rate enhancer), pass device and feedback divider simulated as their capacitance extractions and the other blocks as schematics with junction areas. The corners are tt (1.8 V, 27 C), ss (1.7 V, -20 C, resistors and capacitors high) and ff (1.98 V, 85 C, resistors and capacitors low), each with VREF at 0.9 V. The load step runs at VIN 1.7 V at every corner and the overshoot also at 1.98 V. The PSRR runs at 1.8 V at every corner.

<!-- results:start -->
Worst value at each corner, drawn core, pass device and divider as their capacitance extractions, with the other blocks as schematics and the trim logic as the flow's routed netlist of the PDK's cells. Run: signoff run signoff/babreg.toml, inputs 52b884d4e873. Written by doc/results.py.

| Row | Limit | tt | ss | ff | Unit | Source |
|---|---|---|---|---|---|---|
| Undershoot, 100 uA to 10 mA in 0.5 us, VIN 1.7 V | at most 250 | 138 | 133.5 | 142 | mV | extracted blocks |
| Undershoot (stretch), VIN 1.7 V | at most 150 | 138 | 133.5 | 142 | mV | extracted blocks |
| Overshoot, 10 mA to 100 uA in 0.5 us | at most 250 | 138.2 | 123.9 | 160.6 | mV | extracted blocks |
| Phase margin at 100 uA, 1 mA, 10 mA | at least 45 | 77.74 | 75.48 | 58.16 | deg | extracted blocks |
| Phase margin at 100 uA, 1 mA, 10 mA, VIN 1.7 V and 1.98 V | at least 45 | 77.05 | 73.93 | 58.16 | deg | extracted blocks |
| Loop gain at 10 Hz, 100 uA to 10 mA, VIN 1.7 V and 1.98 V | at least 60 | 74.36 | 75.59 | 60.66 | dB | extracted blocks |
| Output noise, 10 Hz to 100 kHz, 1 mA | at most 80 | 32.58 | 31.6 | not run | uVrms | extracted blocks |
| Output noise at the ff corner, 10 Hz to 100 kHz, 1 mA | at most 80 | not run | not run | 34.74 | uVrms | extracted blocks |
| Output noise (stretch), 10 Hz to 100 kHz, 1 mA | at most 40 | 32.58 | 31.6 | not run | uVrms | extracted blocks |
| VOUT error after trim, reference -4 % and +4 % | at most 1 | 0.1328 | 0.1287 | 0.1646 | pct | extracted blocks |
| VOUT error after trim over 20 mismatch samples, reference within 4 % | at most 1 | 0.2982 | 0.3027 | 0.5007 | pct | model search on transistor code sweeps |
| VOUT error before trim over 20 mismatch samples (stretch, reported) | reported | 4.534 | 4.526 | 4.6 | pct | transistor code sweeps |
| Comparator offset sigma, 30 samples | at most 2.5 | 1.36 | not run | not run | mV | schematic |
| PSRR at 1 kHz, 10 mA, VIN 1.8 V | at least 40 | 72.87 | 68.89 | 70.42 | dB | extracted blocks |
| Quiescent current at 100 uA, 10 samples | at most 80 | 59.92 | not run | not run | uA | extracted blocks |
| Whole circuit, VOUT error after trim at 1 mA | at most 1 | 0.1328 | not run | not run | pct | extracted blocks |
| Line and load regulation | at most 1 | 0.007793 | 0.006955 | 0.02218 | pct | extracted blocks |
| Start-up settling from VIN at 1.7 V, 10 us, 50 us and 1 ms ramps | at most 100 | 3.291 | 5.604 | 1.202 | us | extracted blocks |
| Start-up overshoot, worst ramp | at most 150 | 74.2 | 79.83 | 87.36 | mV | extracted blocks |
| Bias restart after power-down, VIN steady | at most 5 | 0.5836 | 0.7354 | 0.4623 | us | schematic |
| Bias settling after a 10 us VIN ramp, VIN 1.7 V and 1.98 V | at most 5 | 0 | 0 | 0 | us | schematic |
| Wake-up from power-down to within 1 %, 100 uA and 10 mA, VIN 1.7 V and 1.98 V | at most 20 | 5.591 | 7.874 | 4.121 | us | extracted blocks |
| Wake-up overshoot | at most 150 | 138.2 | 80.62 | 74.23 | mV | extracted blocks |
| Peak VIN current while waking | at most 30 | 10.94 | 10.64 | 10.71 | mA | extracted blocks |
| Power-down current, no load | at most 1 | 0.08616 | not run | not run | uA | extracted blocks |
| Power-down current at ff, 85 C, VIN 1.98 V | at most 40 | not run | not run | 31.5 | uA | extracted blocks |
| VOUT in power-down | at most 50 | 0.047 | 0.0007853 | 12.02 | mV | extracted blocks |
| VOUT below 150 mV after PD rises, no load | at most 20 | 0.2421 | 0.2606 | 0.3241 | us | extracted blocks |
| Regulation after a 200 ns PD pulse and 100 kHz PD toggling | at most 20 | 3.434 | 3.625 | 2.925 | us | extracted blocks |
| Error amplifier DC gain at 10 mA | at least 1500 | 4721 | 4782 | 2838 | V/V | extracted blocks |
| Amplifier pair above saturation, 100 uA, VREF nominal and 4 % low | at least 50 | 288.4 | 476.1 | 67.51 | mV | amplifier schematic |
| Amplifier output side above saturation, 100 uA | at least 0 | 60.42 | 59.01 | 47.66 | mV | amplifier schematic |
| Loop gain margin, 100 uA to 10 mA | at least 10 | 30.69 | 31.52 | 31.19 | dB | extracted blocks |
| VIN current held in a 1 ohm short, VIN 1.7 V and 1.98 V | at most 40 | 24.09 | 27.05 | 26.34 | mA | extracted blocks |
| Load with VOUT within 5 % on a ramp, VIN 1.7 V and 1.98 V | at least 15 | 31.26 | 28.34 | 35.32 | mA | extracted blocks |
| Current limit trip with VOUT 5 % low | at least 20 | 31.61 | 30.87 | 35.46 | mA | extracted blocks |
| PGOOD rise after VOUT passes 92 % on a wake-up, VIN 1.7 V and 1.98 V | at most 2 | 1.478 | 1.734 | 1.216 | us | extracted blocks |
| Power-good block's VIN current | at most 1.5 | 0.7655 | 0.5343 | 1.2 | uA | schematic |
| Model undershoot against the transistors' | at most 20 | 4.008 | 1.36 | 7.333 | pct | model and extracted blocks |
| Model held short current against the transistors' | at most 20 | 0.211 | 0.2626 | 0.888 | pct | model and extracted blocks |
| Model undershoot without the enhancer over with it | at least 1.2 | 1.677 | 1.523 | 1.864 |  | model |
| Trim logic testbench around the model, failed checks | at most 0 | 0 | not run | not run |  | RTL and model |
| Trim logic outputs unknown in reset | at most 0 | 0 | not run | not run |  | RTL |
| Trim logic routing violations, OpenROAD on sky130hd | at most 0 | 0 | not run | not run |  | routed trim logic |
| Trim logic setup slack, slow and fast, 5 % derate | at least 0 | 1496 | not run | not run | ns | routed trim logic |
| Trim logic hold slack, slow and fast, 5 % derate | at least 0 | 0.1499 | not run | not run | ns | routed trim logic |
<!-- results:end -->

A row marked not run is held by the specification at fewer corners: noise at tt and ss, and the comparator offset, quiescent current and whole-circuit run at tt. The trim logic's rows are one run each, and the flow's slack covers its own slow (ss, -40 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners. The figures of every run at every corner are in [results.md](results.md).

The output noise at ff, which the specification does not hold, is 34.7 uVrms (row noise_hot of the same run), and both stretch rows, 150 mV of undershoot and 40 uVrms of noise, are met at every corner of the table. One limit of this table needs your attention. The trim accuracy row (trim_accuracy) is for nominal devices at each corner. Over mismatch, the trim_mismatch row takes 20 samples at each corner, each with its own code sweep and comparator offset from the transistors, and lets the trim logic search them through the behavioural model.

## Typical performance curves

Each plot is written by doc/plots.py, which runs copies of the project's testbenches on the extractions of the drawn core, pass device and divider at the conditions in its title. The figures in the captions are those that the same runs print, and they agree with the sign-off run above.

### Load step

![Load step at the three corners](load_step.png)

The load steps from 100 uA to 10 mA and back in 0.5 us with VIN at 1.7 V. VOUT falls by 138 mV at tt, 134 mV at ss and 142 mV at ff, and rises by 138 mV, 124 mV and 159 mV on the way back (doc/plots.py, tt, ss and ff, extracted blocks). At ss a ripple rides on VOUT while the load ramps and stops when the ramp ends. Over the last 10 us before each following step the peak-to-peak VOUT reads 0 mV at every corner (same runs).

### Loop gain

![Loop gain and phase at 100 uA, 1 mA and 10 mA](loop_gain.png)

The loop is opened at VOUT by Tian's method, so the enhancer's paths are inside the measured loop. At each corner's own VIN the phase margin is 93, 78 and 88 degrees at 100 uA, 1 mA and 10 mA at tt, 95, 75 and 109 degrees at ss, and 58, 82 and 85 degrees at ff (doc/plots.py, extracted blocks). The worst case is ff at 100 uA, where the loop crosses 0 dB at 0.97 MHz. At 10 mA it crosses near 41 MHz, where the capacitor Cz across Rz keeps the margin. The DC loop gain is at least 60.7 dB, at ff and 100 uA, and 75 dB to 86 dB elsewhere (same runs). Over both ends of VIN the worst margin is 58.2 degrees and the lowest DC loop gain 60.7 dB, both at ff, 1.98 V, 100 uA (rows phase_margin_supply and loop_gain_dc, signoff run signoff/babreg.toml, inputs 52b884d4e873).

### Supply rejection

![PSRR against frequency](psrr.png)

At 10 mA and VIN 1.8 V the rejection is 72.9 dB at tt, 68.9 dB at ss and 70.4 dB at ff at 1 kHz, and 32.7 dB, 28.5 dB and 32.2 dB at 100 kHz (doc/plots.py, extracted blocks). Near 1 MHz the rejection dips a few dB below 0 dB, so supply ripple there reaches VOUT slightly amplified (plot above). Above that it passes nearly unattenuated.

### Output noise

![Output noise density at 1 mA](noise.png)

At 1 mA the output noise from 10 Hz to 100 kHz is 32.6 uVrms at tt, 31.6 uVrms at ss and 34.7 uVrms at ff, with a density of 189 nV/rtHz, 176 nV/rtHz and 211 nV/rtHz at 1 kHz (doc/plots.py, extracted blocks). The figures exclude the reference, whose own noise reaches VOUT with a gain of 1.67 inside the loop bandwidth.

### Output code

![VOUT against the divider code](code.png)

At 1 mA and VREF 0.9 V each code step moves VOUT by 5.59 mV to 5.64 mV at every corner. VOUT lies 1.3 mV to 1.5 mV below the fuse formula at tt and ss, and 1.7 mV to 2.0 mV below it at ff (doc/plots.py, extracted blocks). The divider code is driven directly in this run, with no trim logic.

### Power-up

![VOUT on the 10 us, 50 us and 1 ms VIN ramps](startup.png)

VIN ramps to 1.8 V in 10 us, 50 us and 1 ms with a 15 kohm load (100 uA) and the fuses unblown. On the 10 us ramp VOUT is within 1 % of its final value 3.1 us after VIN reaches 1.7 V. On the slower ramps it is already within 1 % at that point, and the largest overshoot is 73.9 mV, on the 10 us ramp (doc/plots.py, tt, extracted blocks). The divider's string capacitance delays VFB on the fast ramp, which doubled this overshoot from the 42.3 mV of the schematic divider. The figure is sensitive to the extraction: an earlier run of the same plots, on blocks extracted again from the same scripts, read 97.8 mV, and two such extractions differ in the order of their capacitors and in a few couplings below 1 fF. At ss the settling takes up to 5.6 us, and at ff the overshoot reaches 87.4 mV (signoff run signoff/babreg.toml, inputs 52b884d4e873).

### Wake-up

![VOUT after PD falls at the three corners](wakeup.png)

PD falls after VOUT has discharged, with 100 uA and then 10 mA of resistive load (doc/plots.py, extracted blocks, each corner at its own VIN). At 100 uA VOUT stays within 1 % of its settled value 5.4 us, 7.9 us and 3.8 us after PD falls at tt, ss and ff, and at 10 mA after 3.9 us, 4.3 us and 3.3 us. The largest overshoot is 110 mV, at tt. The divider's string capacitance delays VFB and VFB1 behind the rising VOUT, so the enhancer's boost lets go later than on the schematic divider, which read 93 mV here. Over both ends of VIN the overshoot reaches 138.2 mV at tt, 1.98 V (row wakeup_overshoot, signoff run signoff/babreg.toml, inputs 52b884d4e873), 133.4 mV before the current limit and the power-good block were added. At 100 uA the loop rings for a few microseconds after the pull-up lets go, and that settling is the largest part of the wake-up at every corner (Wake-up budget).

### Trim search

![Trim search with VREF 4 % low](trim_search.png)

With VREF 4 % low the untrimmed VOUT is 1.439 V. The search tries k = -1, -9, -13, -11 and -12 and ends on k = -11, the lowest code whose VOUT stays at or below VTRIM. TRIM_DONE rises 62.5 us after RST_N is released (doc/plots.py, tt, extracted blocks).

![Power-up, trim search, fuse handover and load step](whole.png)

The same run from power-up. VIN ramps in 50 us, the search runs, TRIM_EN drops at 160 us to hand the divider to the fuses, PD is high from 190 us to 220 us, and the load then steps between 100 uA and 10 mA. TRIM_DONE falls with the power-down, which resets the search, while the fused code keeps the divider. After the wake-up VOUT is 0.133 % from 1.5 V at 1 mA, and the step from 100 uA to 10 mA undershoots by 135.7 mV (doc/plots.py, tt, extracted blocks, with the trim logic as the PDK's cells).

### Output short

![VIN current and VOUT through a 1 ohm short and its release](short.png)

VOUT is shorted through 1 ohm at 5 us and released at 35 us, at 100 uA and each corner's own VIN. The current peaks at 62 mA, 72 mA and 60 mA at tt, ss and ff in the first microseconds, while the rail capacitance discharges and before the limit pulls GATE up, and is then held by the foldback (doc/plots.py, extracted blocks).

### Power-good

![PGOOD with VOUT through a wake-up, a load step and a short](power_good.png)

PGOOD with VOUT through a wake-up at 100 uA, the load step from 100 uA to 10 mA at VIN 1.7 V and the start of a 1 ohm short (doc/plots.py, extracted blocks, each corner at its own VIN except the load step).

## Power-down

Take PD high to switch the rail off. PD is buffered once inside the macro, and the buffered signal and its complement hold the bias loop at zero current with its start-up branch disabled, pull the pass gate to VIN, tie every bias and mirror line of the error amplifier and the enhancer to its off rail, and turn on an NMOS switch (about 300 ohm) from VOUT to VSS beside the pass device. The trim search is reset at once, and FUSE_CODE keeps driving the divider. What remains is leakage, most of it the pass device's, which the discharge switch carries to VSS. The reference divider keeps drawing its 7.5 uA from VREF, so switch the reference off yourself where that matters.

<!-- power-down:start -->
Worst value at each corner and VIN, drawn core, pass device and divider as their capacitance extractions, with the other blocks as schematics and the trim logic as the flow's routed netlist of the PDK's cells. Run: signoff run signoff/babreg.toml, inputs 52b884d4e873. Written by doc/results.py.

| Figure | tt, 1.7 V | tt, 1.98 V | ss, 1.7 V | ss, 1.98 V | ff, 1.7 V | ff, 1.98 V | Unit |
|---|---|---|---|---|---|---|---|
| Power-down current | 0.06784 | 0.1306 | 0.00142 | 0.002039 | 18.09 | 31.5 | uA |
| VOUT in power-down | 0.02806 | 0.047 | 0.0007262 | 0.0007853 | 7.801 | 12.02 | mV |
| VOUT below 150 mV after PD rises | 0.2421 | 0.1933 | 0.2606 | 0.1976 | 0.3241 | 0.2866 | us |
| Wake-up, worst of 100 uA and 10 mA | 5.591 | 5.157 | 7.874 | 7.096 | 4.121 | 3.817 | us |
| Wake-up overshoot | 108.6 | 138.2 | 35.25 | 80.62 | 62.75 | 74.23 | mV |
| Peak VIN current while waking | 10.49 | 10.94 | 10.31 | 10.64 | 10.42 | 10.71 | mA |
| Regulation after a 200 ns pulse and 100 kHz toggling | 3.434 | 2.929 | 3.625 | 3.128 | 2.925 | 2.613 | us |
<!-- power-down:end -->

The power-down current is taken with no load once the rail has discharged, and the wake-up with resistive loads of 100 uA and 10 mA at 1.5 V, because a domain that is switched off draws nothing from a discharged rail. An ideal current source as the load would pull VOUT below VSS in power-down. The limits are 1 uA at tt and 40 uA at ff, 85 C, 1.98 V for the current, 50 mV for VOUT, 20 us for the wake-up and 150 mV for its overshoot.

### Wake-up budget

When PD falls, the bias restarts, the error amplifier pulls GATE down from VIN until the pass device conducts, VOUT ramps, and the loop settles. While VOUT is well below its target the enhancer's amplifier holds the pull-up branch off, because that branch would read the rising VOUT as an overshoot and hold the ramp back. It lets go before VOUT reaches its target, so that the pull-up still limits the overshoot. The phases at 100 uA and VIN 1.7 V, where the wake-up is slowest, are these.

| Phase | tt | ss | ff | Set by |
|---|---|---|---|---|
| Bias restart, IB_EA within 10 % | 0.62 | 0.72 | 0.55 | start-up branch and bias loop |
| GATE slew, until VOUT reaches 10 % | 0.34 | 0.49 | 0.21 | amplifier's output current into the gate capacitance and Cc |
| VOUT ramp, 10 % to 90 % | 0.90 | 1.46 | 0.72 | pass current against the 100 pF rail, the enhancer's pull-down on |
| Settling to within 1 % | 3.71 | 5.15 | 2.73 | the loop at 100 uA after the pull-up lets go |
| Wake-up | 5.57 | 7.82 | 4.21 | |

The figures are in us, from copies of the wakeup bench's runs at VIN 1.7 V of an earlier sign-off run, before the repair of the amplifier's bias cascode (signoff run signoff/babreg.toml, inputs a02cbd51d638), rerun with GATE and the bias's output current saved. Each copy gives the same wake-up time as its run. The 20 us limit leaves 12 us over the slowest corner.

A PD pulse of 200 ns and PD toggled at 100 kHz for 50 us both leave the macro regulating within the wake-up time of the last falling edge (row pd_recovery in the table above). A VIN ramp with PD high leaves VOUT discharged. During a 50 us ramp VOUT reaches 136 mV at most while VIN is still below about 1 V, where neither the switch nor the gate pull-up is fully on yet, it is at most 11.5 mV at the end of the ramp, and VIN draws at most 32 uA on the way, at ff, 85 C, 1.98 V (power_down bench of the same run).

### Sequencing

Power the macro with PD high or low, in either order with VIN. Take PD low at least the wake-up time before the domain needs its rail. Trim with PD low (Trim procedure). A search that a power-down interrupts is reset and does not finish on its own.

## Current limit

The current limit keeps a shorted or overloaded rail from drawing more than 40 mA from VIN. A sense pfet_01v8 beside the pass device, at the same length and about 1/400 of its width, shares its source and gate, and a level shift and a cascode hold its drain at VOUT, so it reads the load in triode too. Its current flows into a res_high_po of about 12 kohm, and a PMOS pair compares that node with a reference taken from VREF. The pair's excess is mirrored onto GATE as a pull-up, as the enhancer's own pull-up is, so the limit adds no high-impedance node to the loop. Every current of the block comes from copies of the sense device, so it draws a fixed share of the load and nothing in power-down.

At regulation the limit trips between 30.9 mA and 35.5 mA over the corners, at least twice the rated load, so no load step of the specification reaches it. Below about 0.5 V of VOUT a clamp on VOUT pulls the reference down (foldback), and a 1 ohm short is held at 23.4 mA to 27.1 mA. The current that the limit allows rises with VOUT on the way up, so a resistive load of 10 mA at 1.5 V wakes within the wake-up time (wake-up into 150 ohm in the table below). When the short is removed, VOUT returns within 1 % in at most 6.5 us, with an overshoot of at most 116 mV. These figures are from the table below (signoff run signoff/babreg.toml, inputs 52b884d4e873).

<!-- protection:start -->
Worst value at each corner and VIN, drawn core, pass device and divider as their capacitance extractions, with the other blocks as schematics and the trim logic as the flow's routed netlist of the PDK's cells. Run: signoff run signoff/babreg.toml, inputs 52b884d4e873. Written by doc/results.py.

| Figure | Limit | tt, 1.7 V | tt, 1.98 V | ss, 1.7 V | ss, 1.98 V | ff, 1.7 V | ff, 1.98 V | Unit |
|---|---|---|---|---|---|---|---|---|
| VIN current held in a 1 ohm short | at most 40 | 23.41 | 24.09 | 27.01 | 27.05 | 24.31 | 26.34 | mA |
| Held current, peak to peak over its mean, 1 ohm and 20 ohm | at most 10 | 0.1374 | 0.1441 | 0.4729 | 0.05454 | 0.7777 | 0.8902 | pct |
| VOUT within 1 % after the short ends | at most 20 | 4.586 | 4.355 | 6.48 | 6.065 | 3.572 | 3.474 | us |
| VOUT overshoot after the short ends | at most 250 | 83.43 | 116.3 | 27.07 | 61.17 | 45.22 | 59.76 | mV |
| Load on a ramp with VOUT within 5 % | at least 15 | 32.82 | 31.26 | 31.64 | 28.34 | 35.32 | 35.83 | mA |
| Wake-up into 150 ohm | at most 20 | 4.111 | 3.638 | 4.239 | 3.564 | 3.673 | 3.337 | us |
| PGOOD low after the short starts | at most 10 | 1.401 | 1.312 | 1.804 | 1.68 | 1.004 | 0.9957 | us |
| PGOOD rise after VOUT passes 92 % on a wake-up | at most 2 | 1.478 | 0.5 | 1.734 | 1.534 | 1.216 | 1.184 | us |
| VOUT below 90 % while PGOOD is high, three wake-ups | at most 0 | 0 | 0 | 0 | 0 | 0 | 0 | mV |
| PGOOD high after a 200 ns PD pulse before VOUT is back | at most 0 | 0 | 0 | 0 | 0 | 0 | 0 | us |
| Highest PGOOD while PD is high | at most 10 | 2.703 | 2.378 | 4.523 | 3.912 | 1.217 | 1.076 | pct of VIN |
| Lowest PGOOD through the load step | at least 90 | 99.94 | 99.95 | 99.94 | 99.95 | 99.94 | 99.95 | pct of VIN |

| Figure | Limit | tt | ss | ff | Unit |
|---|---|---|---|---|---|
| Limit trip with VOUT 5 % low, each corner at its own VIN | at least 20 | 31.61 | 30.87 | 35.46 | mA |
| PGOOD delay after VFB steps to 85 % of VR1 | at least 0.5 | 1.319 | 1.836 | 1.027 | us |
| Power-good block's VIN current | at most 1.5 | 0.7655 | 0.5343 | 1.2 | uA |
| VR1 and VR2 against their ratios with the 92 % tap | at most 0.001 | 1.11e-16 | 1.11e-16 | 1.11e-16 | V/V |
| Model's held short current against the transistors' | at most 20 | 0.211 | 0.2626 | 0.888 | pct |
<!-- protection:end -->

The short runs from 5 us to 35 us of benches/short.sp at 100 uA, the release is timed to within 1 % of the settled VOUT, and the headroom is read on a load ramp of 1.6 mA/us after it. The 20 ohm load is held in limit at every corner (VOUT near 0.7 V). The trip is read with VOUT forced 5 % low in benches/limit.sp, and the power-good block's own delay, current and tap ratios come from benches/pgood.sp, its schematic with the bias and the reference divider.

## Power-good

PGOOD goes high once VOUT is above 92 % of its trimmed value and falls once VOUT has stayed below about 89.5 % for 1.0 us to 1.8 us (row pg_deglitch, signoff run signoff/babreg.toml, inputs 52b884d4e873). The thresholds are 92.07 % and 89.46 % of VR1 at tt (model_step bench of the same run). A comparator with hysteresis compares VFB, which equals VR1 in regulation whatever the code, with a tap VPG of the reference divider at 92 % of VR1, so the threshold follows the trimmed VOUT and VREF. Its decision passes through an RC (0.8 us), which PD clears at once, a Schmitt trigger and a kit inverter to the pin. A short dip of VOUT, such as the undershoot of a load step, leaves PGOOD high.

Both comparator inputs scale with VREF, so a rail that follows a ramping reference would read good at any level of the ramp. A second comparator therefore holds PGOOD low while VREF is still moving: a copy of VR1 through a 2 us RC must stand about 22 mV above VPG. Its lag behind a reference that ramps from 0 in 20 us stays outside that window until the ramp ends (row pg_wake_early, same run), and with VREF absent the 22 mV holds PGOOD low. Power-down sets the copy to VR1, so a wake-up with VREF steady pays no extra delay. By estimate the window holds for ramps up to about 30 us; only the 20 us ramp is simulated, and a slower ramp is not covered, so bring VREF up before you release PD where PGOOD must not rise early.

PGOOD is low in power-down and after PD falls until VOUT has passed 92 %, and it falls within a few microseconds of a short (the table under Current limit). The block draws at most 1.2 uA from VIN (signoff run signoff/babreg.toml, inputs 52b884d4e873) and nothing in power-down.

## Fuse encoding

FUSE_CODE[4:0] and TRIM_CODE[4:0] carry k, a two's complement offset from the nominal divider tap, and

VOUT = 1.5 V x (VREF / 0.9 V) x (1 - 0.00375 k)

so at VREF 0.9 V each step of k lowers VOUT by 0.375 % of 1.5 V. Inside the macro the divider code is d = {k[4], ~k[3:0]}, which equals 15 - k, and VOUT rises with d. An unblown fuse set (k = 0) gives the nominal tap.

| k | FUSE_CODE[4:0] | d | VOUT at VREF 0.9 V |
|---|---|---|---|
| -16 | 10000 | 31 | 1.5900 V (+6.0 %) |
| -1 | 11111 | 16 | 1.5056 V |
| 0 | 00000 | 15 | 1.5000 V |
| +1 | 00001 | 14 | 1.4944 V |
| +15 | 01111 | 0 | 1.4156 V (-5.625 %) |

The range leans to the high side because a reference 4 % low needs +4.17 %, while one 4 % high needs only -3.85 %.

## Trim procedure

1. Power the macro with VIN in range, TRIM_EN high and RST_N low, and load VOUT with 1 mA.
2. Force VTRIM to 1.50281 V, which is 1.5 V plus half a code step. The search ends on the highest d whose VOUT is at or below VTRIM, so the half step centres the result on 1.5 V.
3. Run TRIM_CLK at 200 kHz for at least two cycles, then release RST_N.
4. Wait for TRIM_DONE, then read TRIM_CODE[4:0].
5. Blow the fuses with TRIM_CODE, stop the clock and drop TRIM_EN. FUSE_CODE now drives the divider, so check VOUT against 1.5 V to verify the fuses.

The search counts rising edges of TRIM_CLK from the release of RST_N.

| Edge | Action |
|---|---|
| 1 and 2 | The reset synchroniser releases the search. The divider holds the nominal code (k = 0). |
| 3 | Bit 4 of d is set and the lower bits cleared (d = 16, k = -1). |
| 4 | STROBE rises and the comparator evaluates. |
| 5 | STROBE falls. Bit 4 is cleared if CMP is high (VOUT above VTRIM), and bit 3 is set. |
| 6 to 11 | Bits 3, 2 and 1 in the same way, one bit every two edges. |
| 12 | STROBE rises for bit 0. |
| 13 | Bit 0 is decided and TRIM_DONE rises. |

TRIM_DONE therefore rises on the 13th rising edge after the release, 60 us to 65 us later at 200 kHz, depending on where in the clock cycle RST_N is released. Each code stays on the divider for a full cycle (5 us) before STROBE rises, and STROBE stays high for one cycle.

Trim with PD low. A PD pulse during a search resets the search at once and hands the divider to FUSE_CODE. After PD falls the search stays in reset, and TRIM_DONE stays low, until you take TRIM_EN low and high again or pulse RST_N, each low for at least two TRIM_CLK cycles because the logic samples them on the clock. Restart the search no sooner than the wake-up time after PD falls, so that its first decision sees a settled VOUT. A search enabled while PD is high waits in the same way.

TRIM_EN has its own two-stage synchroniser, and until it has seen two clock edges FUSE_CODE still drives the divider. Raise TRIM_EN no later than you release RST_N, because the search waits for that synchroniser. TRIM_CODE and TRIM_DONE hold their values until RST_N is asserted again, even after TRIM_EN is dropped. Dropping TRIM_EN hands the divider to FUSE_CODE at once, with or without a clock, because the pin itself gates the selection. While TRIM_EN is low, STROBE stays low and the comparator draws only leakage.

## Behavioural model

For simulation of the SoC's logic you can use model/babreg_model.sv in place of the transistors. It is real-number SystemVerilog for Icarus Verilog (`iverilog -g2012`) with a fixed 1 ns step. It models the error amplifier as a transconductance with its poles, GATE with the compensation and the pass device's gate capacitance, the pass device from a current table, the enhancer's branches driven through its high-pass, the 100 pF rail, the divider ratio of each code, the comparator with its offset, the current limit as its held current against VOUT, and PGOOD with its thresholds, delays and reference detector. Its ports are VIN, VREF, VTRIM, the load current and a resistive load as reals, the divider code, STROBE and PD as logic, and VOUT, the comparator decision and PGOOD as outputs. With PD high it discharges VOUT, and when PD falls it wakes after the bias cell's restart time at the same corner (doc/model.md). Connect it to rtl/babreg_trim.sv as the logic testbench (benches/logic_tb.sv) does. doc/model.md lists its ports, parameters and parameter file.

Without a parameter file the model holds the typical corner. The benches build a parameter file at each corner from block simulations of the drawn blocks' extractions and the other blocks' schematics, and compare the model's load step with a transistor load step run at the same corner (100 uA to 10 mA in 0.5 us, VIN 1.7 V, 2 ns time step).

| Corner | Transistors (mV) | Model (mV) | Error (%) | Transistors without M10 and M8 (mV) | Model without the enhancer (mV) |
|---|---|---|---|---|---|
| tt | 136.4 | 129.4 | 5.2 | 215.6 | 215.1 |
| ss | 132.6 | 131.1 | 1.1 | 194.0 | 194.2 |
| ff | 141.1 | 129.4 | 8.3 | 239.8 | 238.9 |

Each line is from the model_step bench of an earlier run, before the repair of the amplifier's bias cascode (`signoff run signoff/babreg.toml`, inputs a02cbd51d638). In the run of the results tables above (inputs 52b884d4e873) the model's error is 4.0 %, 1.4 % and 7.3 % at tt, ss and ff, and it reads the enhancer's worth as 1.68, 1.52 and 1.86 times the undershoot, against 1.60, 1.49 and 1.73 on the transistors. Its held current in a 1 ohm short is 23.3 mA, 26.8 mA and 24.3 mA against the transistors' 23.3 mA, 26.9 mA and 24.1 mA (row model_short, same run). The bench's own transistor run, with a 2 ns ceiling on the time step, reads up to 1.1 mV below the load_step row of the table. The model is a few percent optimistic at every corner, so do not use it to judge an undershoot margin.

Over mismatch, each sample's code sweep at 1 mA with VREF 4 % low, nominal and 4 % high, and its comparator offset, come from the transistors, and the trim logic searches them through the model. Over 20 samples at each corner the trimmed VOUT is at most 0.30 % from 1.5 V at tt, 0.30 % at ss and 0.50 % at ff, at the worst of the three references, against up to 4.6 % at each corner before trim (trim_model bench of signoff run signoff/babreg.toml, inputs 52b884d4e873). The samples draw different mismatch from those of earlier runs, because the reference divider now has 30 units and the current limit and power-good blocks are in the deck.

## Integration notes

### Rail capacitance

Every figure assumes 100 pF of MIM directly on VOUT, simulated as four sky130_fd_pr__cap_mim_m3_1 devices of 111.65 um by 111.65 um. No other rail capacitance, no series resistance between VOUT and the MIM, and no load edge faster than 0.5 us has been simulated.

### Reference

VREF feeds a 120 kohm res_high_po string (six 20 kohm units by their drawn size, so 7.5 uA at 0.9 V by calculation, not simulation, with VR1 at 5/6 of VREF; a seventh unit, in series with the amplifiers' gates and carrying no current, makes VR2), and the gates of the two amplifiers. The testbenches drive it through 100 ohm. At any code VOUT is proportional to VREF. The trim removes the static error of VREF at test, but any later drift or noise of VREF reaches VOUT with a gain of 1.67.

### Supply and pins

VIN supplies the regulator, the comparator and the trim logic, and the testbenches drive it through 0.2 ohm. At 100 uA of load the macro draws 48.5 uA to 59.9 uA over 10 mismatch samples at tt (signoff run signoff/babreg.toml, inputs 52b884d4e873), of which the current limit takes about 1.6 uA and the power-good block 0.8 uA. The quiescent bench runs the analog part with the unfused code on its pins, so the figure leaves out the trim logic's cells, which with TRIM_CLK stopped draw only their leakage. No bench measures that leakage yet. With PD high it draws leakage only, given under Power-down.

The digital pins work at VIN levels. In the testbenches TRIM_CLK, TRIM_EN and RST_N are driven through 50 ohm with 5 ns clock edges, and VTRIM through 1 kohm with 2 pF of pad capacitance. In normal operation tie TRIM_EN and TRIM_CLK low and RST_N high, as the whole-circuit testbench does after its fuse handover, drive FUSE_CODE from the fuses, and drive PD from the SoC or tie it low. A floating VTRIM or digital input has not been simulated.

### Drawn blocks

![Drawn blocks](layout.png)

The figure shows, from left to right, the core, the feedback divider and the pass device, each as its own script in layout/ draws it. The outlines in the table are those that `make plot` (doc/layout_plot.py) printed from the layouts of commit d157dff, whose scripts draw the same shapes at commit dffd815.

| Block | Width | Height | Area | Layers |
|---|---|---|---|---|
| Core (error amplifier, compensation, slew-rate enhancer) | 144.25 um | 302.40 um | 0.0436 mm2 | metal1 to metal4, MIM |
| Feedback divider (string, switch trees, code inverters) | 183.19 um | 161.79 um | 0.0296 mm2 | metal1 to metal3 |
| Pass device with the discharge switch | 106.50 um | 31.20 um | 0.0033 mm2 | metal1 to metal4 |

The core's twelve ports (VOUT, VIN, VSS, GATE, VR1, VFB, VR2, VFB1, IB_EA, IB_SRE, PD and PDB) are labelled on metal3 along its bottom edge. PD and PDB are the buffered power-down signal and its complement, which the macro's top level drives. The compensation capacitors Cc and Cz and the enhancer's high-pass capacitor sit in the column on its left.

The pass device is one row of 200 fingers of 5 um with a gate contact at both ends of every finger, fed by a balanced tree from GATE at the block's left edge, which faces the core. VIN and VOUT run along the top and bottom edges on metal4 over the full width. Their straps drop about 1.5 mV from VIN to VOUT at 10 mA and 85 C by the script's estimate (1.8 mV with high sheet resistance). VSS and PD, for the power-down discharge switch, are on metal2 at the right edge. GATE carries 161 fF of wiring in the extraction that the benches simulate (build/layout/babreg_pass/babreg_pass.spice, written by make layout at commit dffd815), about three times the 50 fF estimate that the loop figures stood on before the block was drawn.

The divider's 498 res_high_po units of 2.85 um width lie in 11 rows of 47 on one pitch, run as a serpentine, with a dummy at each end of every row. Bank A's 32 taps sit in one row and bank B's in the next, each tap line running straight down to its switch tree. VIN, VSS and D4 to D0 are on the bottom edge, VFB and VFB1 on the right edge and VOUT on the top edge.

Each extraction is capacitance only and holds only the block's own wiring, so any routing over a block must be extracted with it. The benches simulate the pass device with its identical fingers folded into two devices, and the divider with the coupling among its string's nodes replaced by equivalent capacitors to VOUT and VSS and the coupling of its code lines taken to VSS. doc/failures.md gives the reason for each and its effect on the figures.

The reference divider, bias and comparator are still schematics with junction areas, and GATE, VFB and the other nets between blocks carry no wiring yet. The trim logic is the flow's routed block on sky130hd (a 60 um by 60 um die), and the benches simulate its final netlist as the PDK's cells, but it is not yet placed in a layout of the whole macro, whose outline is therefore not fixed yet.
