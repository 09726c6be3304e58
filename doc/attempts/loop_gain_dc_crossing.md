# Loop DC gain at the fast, hot range crossing

The project row loop_gain_dc holds the loop's gain at 10 Hz to at least 60 dB at 100 uA, 1 mA and 10 mA, VIN 1.7 V and 1.98 V, at every sign-off corner. It is met there, and it is lowest at ff, 85 C, VIN 1.98 V, 100 uA with VREF nominal. At the range crossing with VREF 4 % low it was missed, at 58.5 dB (Range crossings). You can reproduce that point on the extracted core with:

```
signoff sim signoff/babreg.toml loop --corner ff --at vref=0.864 --at vdd=1.98 --at iload=100u --samples 0
```

It reads 58.47 dB on the cell before the repair of the bias cascode (Design failures, Error amplifier), and 58.56 dB with that repair.

## Where the gain goes

At 100 uA the pass device needs its gate at VIN - 0.35 V, so GATE sits at the top of the amplifier's swing. The PMOS output side (XM8A and XM8B under the cascodes XM8C and XM8D, all w=96 l=3) then shares about 0.35 V between two devices whose saturation voltages are 0.116 V each. Both run 50 mV to 60 mV above saturation, where their output conductance is 4 uS to 5 uS against a transconductance of 72 uS. The conductance at GATE is set by that side alone: the NMOS side (XM5C over XM5A and XM5B) adds 1.7 nS against the PMOS side's 340 nS to 421 nS.

With VREF 4 % low, VOUT sits at 1.439 V instead of 1.499 V. The pass device then has 60 mV more across it and needs 11 mV less gate drive, so GATE rises by 11 mV, and all of it comes off XM8C. The input pair also loses headroom, because VR1 falls with VREF.

The figures below are the operating point of the closed loop on the schematic (the ea_pair circuit with each device's small-signal parameters printed), at ff, 85 C, VIN 1.98 V and 100 uA, before the cascode repair. A capacitance-only extraction leaves them unchanged.

| Quantity | VREF 0.9 V | VREF 0.864 V |
|---|---|---|
| VIN - GATE (V) | 0.356 | 0.345 |
| XM8C above saturation (mV) | 62.4 | 51.7 |
| XM8A above saturation (mV) | 62.2 | 61.6 |
| XM8C output conductance (uS) | 4.12 | 5.06 |
| GATE conductance, PMOS side (nS) | 340 | 421 |
| GATE conductance, NMOS side (nS) | 1.66 | 1.66 |
| Pair above saturation (mV) | 93.6 | 66.6 |
| Pair output conductance (uS) | 12.3 | 15.8 |
| Loop DC gain, loop bench on the extracted core (dB) | 60.99 | 58.47 |

The output cascode XM8C limits the gain. Its rise in conductance costs 1.9 dB. The pair costs another 0.7 dB, because its output resistance (63 kohm at VREF 4 % low) is no longer large against the 32 kohm of the NMOS diode input that it drives, so part of its signal current is lost. Together they account for the 2.5 dB between the two columns. Moving the output cascodes' tap (ybm) up or down by 3 um of the 88 um bias resistor lowers the amplifier's gain at this point, computed from the same parameters, so the split of the 0.35 V between XM8A and XM8C is already at its best. More gain must therefore come from lower saturation voltages or longer devices on the PMOS output side.

## Attempt

| # | Change | Crossing (dB) | ff, 1.98 V, 100 uA, VREF nominal (dB) | Phase margin there (deg) | Lowest margin above saturation | Kept |
|---|---|---|---|---|---|---|
| 0 | Cell with the cascode repair | 58.56 | 61.09 | 59.1 | XM7C, 40.2 mV | yes |
| 1a | On the first version of the repair (tail cascode unchanged), XM7, XM7C and XM8A to XM8D at w=144 l=3 | 61.09 | 63.82 | 55.7 | XM7C, 5.9 mV | no |
| 1b | As 0, XM7, XM7C and XM8A to XM8D at w=144 l=4.5 | 60.99 | 63.62 | 51.8 | XM7C, 45.8 mV | no |

Each figure is from the loop bench on the extracted core (`signoff sim signoff/babreg.toml loop --corner ff` with the points named), with the layout changed to match and `signoff run signoff/babreg_core.toml` passing. The lowest margin is from the ea_pair circuit on the schematic, at ss, -20 C and ff, 85 C, VIN 1.7 V and 1.98 V and VREF nominal and 4 % off.

Widening the PMOS mirror and its cascodes by half (1a) lowers their saturation voltages, and the crossing reads 61.1 dB. It also lowers the source-gate voltages of XM7 and XM7C, which raises a3 and lowers t7, so the mirror's own cascode XM7C is left 5.9 mV above saturation at ff, 1.98 V (44.6 mV before). Moving ybm cannot fix that, because a lower tap takes headroom from XM7C and a higher one from XMBB, whose cascode XMB now shares that tap.

Scaling both width and length by 1.5 (1b) keeps every device's inversion level and headroom, and raises the output resistance of the PMOS side instead: the crossing reads 60.99 dB and ea_gain at ff is 4273 (2838 without it). The gate area on a3 grows 2.25 times, which lowers the mirror pole, and the phase margin at ff, 1.98 V, 100 uA falls from 59.1 degrees to 51.8 degrees (54.6 degrees at 1.7 V). The six devices need 2.25 times their area, and the two PMOS rows need four more well taps to keep LU.3.

At tt it moves the load step little: 138.0 mV of undershoot and 138.2 mV of overshoot (137.2 mV and 137.1 mV without it), and the wake-up takes 5.99 us with 94.3 mV of overshoot (5.66 us and 101.9 mV), from `signoff sim signoff/babreg.toml load_step --corner tt --at vdd=1.7,1.98` and the same for wakeup.

Attempt 1b meets the row at the crossing by 1 dB, but it costs 7 degrees of phase margin at a sign-off corner, where the 50 degree design target that leaves room for the pass device's gate wiring (babreg architecture, Budgets) is then met by only 1.8 degrees, and it was run only on the loop bench and on those two benches at tt. It is not in the design, so the crossing stays listed as missed. The benches that the larger a3 and GATE capacitance could move (load_step and wakeup at ss and ff, psrr and noise at every corner) must be run on it before it can be taken.
