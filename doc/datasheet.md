# babreg datasheet

babreg is a 1.5 V low-dropout regulator hard macro on SKY130 for digital and clock rails. It needs no off-chip capacitor: the 100 pF of MIM on the rail is its only output capacitance. A slew-rate enhancer senses VOUT through a high-pass and sinks or sources a burst of current at the pass gate on a load step. The output is trimmed in production to within 1 % of 1.5 V against a tester target, and the code is fused.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VIN | supply | 1.7 V to 1.98 V | Input supply, also for the comparator and the trim logic |
| VSS | ground | 0 V | |
| VOUT | output | 1.5 V | Regulated output, 100 uA to 10 mA, 100 pF of MIM on the rail |
| VREF | input | 0.9 V within 4 % | Bench reference, loaded by the reference divider only (at most 10 uA) |
| VTRIM | input | 1.50281 V | Tester target, forced during trim only |
| TRIM_CLK | input | VIN levels, 200 kHz | Trim clock |
| TRIM_EN | input | VIN levels | High: the search runs and drives the divider code. Low: FUSE_CODE drives it, with or without a clock. |
| RST_N | input | VIN levels | Resets the search to the nominal code. Asserts at once, releases on TRIM_CLK. |
| FUSE_CODE[4:0] | input | VIN levels | Fused code k, two's complement |
| TRIM_CODE[4:0] | output | VIN levels | Result of the search, same encoding, for fusing |
| TRIM_DONE | output | VIN levels | High once the search has finished |

## Operating conditions

| Parameter | Range |
|---|---|
| Supply VIN | 1.7 V to 1.98 V |
| Load current | 100 uA to 10 mA |
| Temperature | -20 C to 85 C |
| Rail capacitance | 100 pF of MIM |
| VREF | 0.9 V within 4 % |

## Electrical characteristics

The corners are tt (1.8 V, 27 C), ss (1.7 V, -20 C, resistors and capacitors high) and ff (1.98 V, 85 C, resistors and capacitors low). The load step runs at VIN 1.7 V at every corner, and the overshoot also at 1.98 V.

<!-- results:start -->
Worst value at each corner, extracted core (capacitance only) with the other blocks as schematics. Run: signoff run signoff/babreg.toml, inputs 4b8d279dbf01. Written by doc/results.py.

| Row | Limit | tt | ss | ff | Unit |
|---|---|---|---|---|---|
| Undershoot, 100 uA to 10 mA in 0.5 us, VIN 1.7 V | at most 250 | 145.9 | 140.9 | 148 | mV |
| Overshoot, 10 mA to 100 uA in 0.5 us | at most 250 | 121.3 | 108.1 | 150.5 | mV |
| Phase margin at 100 uA, 1 mA, 10 mA | at least 45 | 58.7 | 65.8 | 57.42 | deg |
| Output noise, 10 Hz to 100 kHz, 1 mA | at most 80 | 42.81 | 41.53 | not run | uVrms |
| VOUT error after trim, reference -4 % and +4 % | at most 1 | 0.1289 | 0.1219 | 0.1629 | pct |
| Comparator offset sigma, 30 samples | at most 2.5 | 1.362 | not run | not run | mV |
| PSRR at 1 kHz, 10 mA, VIN 1.8 V | at least 40 | 64.87 | 62.95 | 49.92 | dB |
| Quiescent current at 100 uA, 10 samples | at most 80 | 54.65 | not run | not run | uA |
| Whole circuit, VOUT error after trim at 1 mA | at most 1 | 0.1289 | not run | not run | pct |
| Line and load regulation | at most 1 | 0.004677 | 0.004487 | 0.4039 | pct |
| Start-up settling from VIN at 1.7 V, 10 us, 50 us and 1 ms ramps | at most 100 | 9.489 | 48.73 | 5.929 | us |
| Start-up overshoot, worst ramp | at most 150 | 12.63 | 73.75 | 112.6 | mV |
| Bias restart from zero current, VIN steady | at most 20 | 0.5911 | 0.6661 | 0.5121 | us |
| Error amplifier DC gain at 10 mA | at least 1500 | 9829 | 8104 | 3477 | V/V |
| Loop gain margin, 100 uA to 10 mA | at least 10 | 52.83 | 55.27 | 51.68 | dB |
<!-- results:end -->

A row marked not run is held by the specification at fewer corners: noise at tt and ss, the comparator offset, quiescent current and the whole-circuit run at tt. The figures of every run at every corner are in [results.md](results.md).

The plots are written by doc/plots.py, which runs the load_step, loop and whole benches on the committed cells at tt.

![Load step](load_step.png)

![Loop gain](loop_gain.png)

## Output code

The fused code k sets the output as VOUT = 1.5 V x (1 - 0.00375 k). An unfused part (k = 0) sits at the nominal tap, k = -16 gives +6.0 % and k = +15 gives -5.625 %. The span leans to the high side because a reference 4 % low needs +4.17 %, while one 4 % high needs only -3.85 %. Inside the macro the divider code is d = 15 - k, so VOUT rises with d.

## Trim procedure

1. Power the part with VIN in range, RST_N low and TRIM_EN high, and load VOUT with 1 mA.
2. Force VTRIM to 1.50281 V, which is 1.5 V plus half a code step. The search stops on the highest code whose VOUT is at or below VTRIM, so the half step centres the result on 1.5 V.
3. Run TRIM_CLK at 200 kHz and release RST_N. The search starts two clock cycles later from the nominal code and decides one bit every two cycles, MSB first. Each bit is set on one rising edge, the comparator is strobed on the next, and its decision is taken on the edge after that.
4. Wait for TRIM_DONE, 11 cycles (55 us) after the search starts, and read TRIM_CODE[4:0].
5. Blow the fuses with TRIM_CODE, stop the clock and drop TRIM_EN. FUSE_CODE now sets the divider, so check VOUT against 1.5 V to verify the fuses.

![Power-up, trim search and load step](whole.png)

While TRIM_EN is low the comparator is never strobed and draws only leakage.

## Notes

- The bias starts from any VIN ramp from 10 us to 1 ms and from its zero-current state with VIN steady, within 1.1 us at every corner, because its start-up branch senses that state continuously. The branch draws only leakage once the loop runs.
- The bias current follows the constant-gm law, so it is lower at ss and higher at ff. Every sign-off bench simulates the bias block itself, with that spread at its corner.
- The core (error amplifier, compensation and enhancer) is drawn, and every figure here is simulated on its capacitance extraction. The pass device, divider, reference divider, bias and comparator are schematics with estimated wire loads.

![Drawn core](layout.png)
