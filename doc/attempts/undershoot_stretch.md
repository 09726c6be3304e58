# Undershoot on the extracted core against the 150 mV stretch

The specification's stretch row holds the undershoot of a 100 uA to 10 mA step in 0.5 us to 150 mV. On the schematic the undershoot is 118 mV at tt. On the first extracted core it was 154.2 mV at tt, 145.9 mV at ss and 158.5 mV at ff (`signoff run signoff/babreg.toml`), so the stretch row was missed at tt and ff. The limit row (250 mV) was met.

## Finding the cause

The extracted netlist of the core was simulated with the load-step bench at tt with the wiring capacitance of chosen nets removed (plain ngspice with the PDK's set-up, the other blocks as schematics):

| Wiring kept | Undershoot (mV) |
|---|---|
| all | 154.3 |
| none | 118.7 |
| all but the enhancer's nets | 120.1 |
| all but the amplifier's nets | 154.3 |
| all but GATE | 150.2 |
| all but X | 120.1 |
| all but Y, VH, G4, Z or W | 147.6 to 154.0 |

X, the gate of the pull-down output M10, carried 37 fF of wiring, which doubles its load, and the sense branch charges it with a few microamperes.

## Attempts

| # | Change | tt (mV) | ss (mV) | ff (mV) | Kept |
|---|---|---|---|---|---|
| 1 | C3 drawn with its bottom plate on VOUT instead of VH | 154.3 | not run | not run | yes, the bottom plate's parasitic belongs on the driven node, though it moved nothing |
| 2 | M9 and M10 moved to the left end of their row, next to the spines, and the M4 units to the left end of theirs (X wiring 37 fF to 23 fF) | 145.9 | 140.9 | 148.0 | yes |
| 3 | M10 widened from 6 um to 8 um in schematic and layout, for more pull-down current per volt on X | 147.6 | not run | not run | no, see below |

Each figure is from `signoff sim signoff/babreg.toml load_step --corner X` on the extracted core. The stretch row is met at every sign-off corner with 2 mV to 9 mV to spare. At the range crossings (doc/crossings.md) it is missed with ff devices at 85 C and res and cap high (162.8 mV) and, by 0.3 mV, at ff, 85 C, VIN 1.7 V with VREF 4 % low.

Attempt 3 was aimed at the worst crossing, ff at 85 C with res and cap high. There the undershoot fell only from 162.8 mV to 161.3 mV (`signoff sim crossings/babreg_crossings.toml load_step --corner ff_passives_high --at vdd=1.7`), while at tt it rose from 145.9 mV to 147.6 mV (`signoff sim signoff/babreg.toml load_step --corner tt --at vdd=1.7`). The wider M10 adds as much gate capacitance to X as it adds gain, and X is charged by the few microamperes of the sense branch, so the burst starts no sooner. The change was not kept.

The three attempts leave the stretch row met at every sign-off corner and missed only at the two crossings above. A larger cut would need more sense current into X, with more units of M4 and M3 at the same ratio so that the rest margins hold. That costs quiescent current and area and has not been tried, so the row stays in signoff/pending with its best figures.

## Time step

The figures above were read with a 20 ns ceiling on the time step, which misses the enhancer's ringing in the first 50 ns of the load edge (doc/failures.md). The load-step benches now place a breakpoint about every nanosecond through the first microsecond of each edge. With them the undershoot reads 147.2 mV at tt and 151.3 mV at ff (`signoff sim signoff/babreg.toml load_step --corner X --at vdd=1.7 --samples 0`), so the stretch row is now missed at the ff sign-off corner too, by 1.3 mV. Attempt 3 was compared with its baseline at the same 20 ns ceiling.


## Fourth attempt: more sense current into X

| # | Change | tt (mV) | ss (mV) | ff (mV) | Kept |
|---|---|---|---|---|---|
| 4 | M4 from two to four units and M3 from five to ten, in schematic and layout, so the sense branch puts 5.4 uA instead of 2.7 uA into X at rest with the same rest margin | 137.0 | 132.5 | 141.0 | yes |

The baseline of this attempt is the design after the error amplifier's and the compensation's repairs (VR1 at 5/6 of VREF, the amplifier's output side widened, Cz across Rz and six Cc units), which read 145.9 mV at tt, 139.6 mV at ss and 150.0 mV at ff in `signoff run signoff/babreg.toml` with the time-step marks. The attempt's figures are from the same command on the changed core. X is charged by the sense branch's excess current, so doubling both halves of the branch at the same ratio doubles that current and keeps the rest margins: the pull-down margin reads 40.5 mV, 38.0 mV and 44.8 mV at tt, ss and ff (41.9 mV, 38.9 mV and 46.7 mV before) against its 15 mV, and 37.0 mV to 43.8 mV over 10 mismatch samples. The cost is 2.7 uA of quiescent current (45.8 uA to 57.1 uA over 10 samples at tt, against 80 uA), the overshoot, which rises to 158.4 mV at ff, 1.98 V (limit 250 mV), and 10 device units in the core. Every binding row of that run still holds, so the change is kept, and the stretch row is met at every sign-off corner, by 9 mV at ff. At the range crossings (`make crossings`, doc/crossings.md) the row is met everywhere but with ff devices at 85 C and res and cap high, where it reads 150.6 mV, 151.0 mV with VREF 4 % low and 150.0 mV with VREF 4 % high (162.8 mV, 162.6 mV and 161.6 mV before this attempt), so it stays listed in signoff/pending for that crossing.
