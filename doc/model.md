# Behavioural model

model/babreg_model.sv is a real-number SystemVerilog model of the analog macro for logic simulation in Icarus Verilog (`iverilog -g2012`). It integrates the regulator loop with a fixed step of 1 ns: the error amplifier as a transconductance limited by its tail, with two poles and its output resistance, GATE with Cc and Rz to VOUT (the compensation branch, with the capacitor Cz across Rz, as the series R and C that it presents at 10 MHz) and the pass device's gate capacitance, the pass device's current against VSG and VSD, the enhancer's two branches driven through the high-pass C3 and R5, the 100 pF rail, the divider ratio of each code, the StrongARM comparator with its offset, the output current limit and the power-good output.

## Ports

| Port | Direction | Type | Meaning |
|---|---|---|---|
| `vin` | input | real | Supply, V |
| `vref` | input | real | Reference, V |
| `vtrim` | input | real | Tester target on the VTRIM pad, V |
| `iload` | input | real | Load current, A |
| `gload` | input | real | Resistive load beside `iload`, S (1.0 for a 1 ohm short, 0.0 for none) |
| `div_code[4:0]` | input | logic | Divider code from the trim logic (not the fuse encoding) |
| `strobe` | input | logic | Comparator strobe, decision taken on the rising edge |
| `pd` | input | logic | Power-down, high discharges VOUT and stops the loop |
| `vout` | output | real | Regulated output, V |
| `cmp` | output | logic | Comparator decision, held between strobes |
| `pgood` | output | logic | Power-good |

| Parameter | Default | Meaning |
|---|---|---|
| `PARAMS` | `""` | Parameter file written by a bench; the empty string keeps the typical values in the model |
| `CMP_OFFSET` | 0.0 | Comparator input offset, V; `cmp` is 1 when `vout > vtrim + CMP_OFFSET` |
| `ENHANCER` | 1 | 0 removes the enhancer's output currents |

The model starts at the DC operating point of the code, load, supply and reference that it sees 1 ns after time 0, or discharged with GATE at VIN if `pd` is high then. An unknown `div_code`, as before the trim logic's reset, keeps the last known code (15 at start). At 1 mA a code change of up to 8 codes, the largest that the search makes, settles within a quarter of a code step in 0.85 us, a sixth of the trim clock period.

## Power-down and wake-up

While `pd` is high, GATE is held at VIN, the amplifier and the enhancer carry no current, and VOUT falls through the discharge switch against the rail capacitance and the load. The switch is a resistance at low VOUT that saturates at a maximum current. VOUT stops at 0 V, because an unpowered load draws nothing. When `pd` falls, nothing moves for the bias delay, the time the bias cell takes to restart its currents. The amplifier then pulls GATE down from VIN with its output current, and VOUT ramps at the rate that this current sets through Cc. The enhancer's pull-up branch is held off while VOUT is more than 50 mV below its target, as the HOLD branch of the enhancer cell holds it, so that the rising VOUT is not taken for an overshoot.

| Parameter | Typical | Source |
|---|---|---|
| `bias_delay` | 0.69 us | Bias cell alone, PD falling with VIN at 1.7 V, until IB_EA is within 10 % of its running value |
| `dis_res` | 429 ohm | Pass cell alone in power-down, VOUT at 50 mV |
| `dis_imax` | 0.86 mA | The same sweep, the current at 1.5 V of VOUT |
| `up_hold` | 50 mV | Design value of the enhancer cell's HOLD branch, not measured |

The first three are written by `benches/model_step` at each corner, and the typical values are those of its run at tt (the bias and pass cells are schematics in every run). The model's wake-up has not been compared with the transistors' yet. It is good enough to exercise the trim logic, but it is not a prediction of the macro's wake-up time.

## Current limit and power-good

The limit is a table of the current that it holds against VOUT, from the macro's blocks with VOUT forced and swept in DC from 0 V to 1.4 V, where the amplifier pulls GATE to its floor and the limit alone sets the current. When the pass current exceeds the table at the present VOUT, the limit pulls GATE up by `lim_gain` of the excess. Above 1.4 V the last entry, the trip at regulation, holds. Connect a short as `gload`, so that VOUT is not pulled below ground.

PGOOD follows the block's comparator on VFB against the tap at 92 % of VR1, with its hysteresis and the delay of its RC and Schmitt trigger, each decision holding for its delay before PGOOD follows. It is held low while the reference detector sees VREF still moving: a copy of VR1 through the block's 2 us RC must stand `pg_settle_margin` above the threshold. Power-down clears PGOOD at once and sets that copy to VR1.

| Parameter | Typical | Source |
|---|---|---|
| `lim_table` | 22.8 mA at 0 V, 35.5 mA at 0.7 V, 32.6 mA at 1.4 V | Blocks of the analog top, VOUT forced, comparator and power-good block left out |
| `lim_hold0` | 22.8 mA | Held current with no table, the table's first entry at tt |
| `lim_gain` | 0.045 | Design value: the pair's tail (1/1300 of the load) times the 8 to 1 of the mirrors onto GATE, over the 100 mV of pair input that 3.2 mA of pass current puts across the trip resistor |
| `pg_rise` | 0.9207 | Power-good block with the bias and the reference divider, VFB ramped as a share of VR1 |
| `pg_fall` | 0.8946 | The same run |
| `pg_delay` | 1.05 us | The same block, VFB stepped from 85 % to 100 % of VR1 |
| `pg_delay_fall` | 1.39 us | VFB stepped from 100 % to 85 % |
| `pg_settle_margin` | 23.1 mV | A second block with its VPG held at 0.69 V and VR1 and VFB ramped together |
| `pg_settle_tau` | 2 us | Design value (1 Mohm, 2 pF) |

## Typical values

The values in the model are those of the typical corner (tt, 27 C, VIN 1.7 V, extracted core, the other blocks as schematics), written by `signoff sim signoff/babreg.toml model_step --corner tt`. Without a pass table the pass device follows an EKV law fitted to the tt table (15 % RMS error in current from 0.45 V to 1.3 V of VSG), and without a gate capacitance table its gate is 1 pF. The divider ratios without a file are those of cells/gen_divider.py.

## Parameter file

A parameter file holds one name and its value on each line, in any order, and names only what it changes. Tables are a name, their size and grid, then their values:

| Entry | Layout |
|---|---|
| `pass_table` | VSG points, VSD points, first VSG, VSG step, first VSD, VSD step, then the current (A) with VSG varying fastest |
| `cgate_table` | points, first VSG, VSG step, then the pass device's gate capacitance (F) |
| `boost_table` | points, droop step (V), then the gain of the pull-down branch against the droop of VFB1 below VREF |
| `div_ratio` | 32, then VFB over VOUT for codes 0 to 31 |
| `lim_table` | points, first VOUT, VOUT step, then the held current (A) |

An unknown name stops the simulation.

## Benches

`benches/model_step` builds the parameter file at each corner from block simulations of the amplifier, pass device, compensation, divider taps, enhancer, bias wake-up and discharge switch, runs the transistor load step (100 uA to 10 mA in 0.5 us at VIN 1.7 V) with and without the enhancer's output devices M10 and M8, and compares the model's undershoots with them. It also shorts the same blocks through 1 ohm for 30 us at 100 uA and compares the mean current over the last 10 us with the model's (row model_short). In the extracted core the output devices are found as the transistors that tie GATE straight to a rail, other than the power-down switches. Every block is connected by its pin names with PD low and PDB at VIN, and the load step holds the blocks of the analog top in its order with the logic's drivers replaced by their steady levels.

`benches/trim_model` takes one mismatch sample at a time. It sweeps the 32 codes at 1 mA in a closed-loop transient (1 us a code) at each of the references 4 % low, nominal and 4 % high, finds the comparator's offset by successive approximation, and then lets rtl/babreg_trim.sv search each table through the model against a target of 1.5 V x 1.001875. The four runs go side by side, each in a deck that holds every block in the same order and differs only in its sources, because the seeded mismatch is drawn device by device in netlist order. On tt sample 1 the split runs give the same comparator offset (0.625 mV) and the same three codes as one deck holding all four parts, and the VOUT tables agree within 0.8 mV, the settling left after 1 us a code.

On the extracted core the model follows the transistors as below (`signoff sim signoff/babreg.toml model_step --corner X`, and the same figures in the model_step bench of `signoff run signoff/babreg.toml`, inputs 1d9b29d6366a). Undershoots are in mV, 100 uA to 10 mA in 0.5 us at VIN 1.7 V.

| Corner | Transistors | Model | Error (%) | Transistors without M10 and M8 | Model without the enhancer |
|---|---|---|---|---|---|
| tt | 146.4 | 140.3 | 4.2 | 207.1 | 201.9 |
| ss | 141.3 | 137.3 | 2.8 | 186.5 | 182.4 |
| ff | 150.8 | 138.6 | 8.1 | 294.7 | 276.9 |

Over 20 mismatch samples at each corner the trimmed VOUT is at most 0.33 % from 1.5 V at tt, 0.32 % at ss and 0.42 % at ff at the worst of the three references, against up to 5.0 %, 5.0 % and 5.7 % untrimmed (trim_model bench of `signoff run signoff/babreg.toml`, inputs 1d9b29d6366a).

## What the comparison holds

The model_step rows were checked to miss on a broken model (`signoff sim signoff/babreg.toml model_step --corner tt` on a copy). With the pull-down branch left out of GATE's current, the model reads 201.9 mV against the transistors' 146.4 mV, an error of 37.9 %, and an enhancer ratio of 1.00, so both rows miss. With the enhancer's output currents scaled to 0.3, the model still reads 149.7 mV (error 2.2 %, ratio 1.35), so both rows are met. The undershoot is set more by when the branches conduct than by how much current they carry, and the comparison does not hold the enhancer's current scale to better than a factor of about three.

In signoff run signoff/babreg.toml, inputs 52b884d4e873, the model holds 23.32 mA, 26.82 mA and 24.32 mA in the 1 ohm short at tt, ss and ff against the transistors' 23.27 mA, 26.89 mA and 24.11 mA (errors 0.21 %, 0.26 % and 0.89 %).

The model_short row was checked the same way on the tt run's parameter file (`signoff sim signoff/babreg.toml model_step --corner tt`, limit and power-good blocks as schematics). The model holds 23.32 mA in the short against the transistors' 23.27 mA. With `lim_gain` at 0.002 the amplifier's full pull-down outweighs the limit's pull-up until the excess is several mA, and the model holds 30.93 mA, an error of 32.9 %, which misses the row.

Run either at one corner with `signoff sim signoff/babreg.toml model_step --corner tt` or `signoff sim signoff/babreg.toml trim_model --corner tt --samples 3`.
