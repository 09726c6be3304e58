# Output noise against the 40 uVrms stretch

The specification's stretch row holds output noise to 40 uVrms from 10 Hz to 100 kHz at 1 mA, reference excluded, at tt and ss. The limit row (80 uVrms) is met. Each attempt below was run with `signoff sim signoff/babreg.toml noise --corner tt` (and `--corner ss` where given) on the schematic, with the cell change named. Before the attempts the error amplifier had a 4 uA tail (2 uA bias), a w=80 nf=8 input pair and w=6 l=12 NMOS mirror units, and the output noise was 54.6 uVrms at tt and 53.4 uVrms at ss.

At tt the noise of the error amplifier dominated: the channel thermal noise of its mirrors (XM6, XM7, XMN1, XMN2, each 17 uVrms to 20 uVrms at VOUT), then the input pair (18 uVrms each, three quarters of it flicker noise), then the two upper resistors of the reference divider (9.5 uVrms each).

## Attempts

| # | Change | tt (uVrms) | ss (uVrms) | Cost | Kept |
|---|---|---|---|---|---|
| 1 | NMOS mirror units w=6 l=12 to w=3 l=20 (same area, lower gm per current) | 56.0 | not run | none | no, worse; the cause was not analysed further, and l=20 is the longest bin of nfet_01v8_lvt |
| 2 | Error amplifier bias doubled to 4 uA (tail 8 uA), sizes unchanged | 48.0 | not run | about 6 uA of quiescent current | folded into 3 |
| 3 | As 2, input pair doubled to w=160 nf=16 (10 um fingers) | 44.7 | not run | pair area doubled | yes |
| 3a | As 3, the two bias resistors of the amplifier halved so its cascodes keep 0.25 V at the doubled current | 44.0 | 42.6 | none | yes, the design now |

Doubling the bias current halves the thermal noise power of every mirror referred to the input, and doubling the pair area halves its flicker noise power, which together take about 10 uVrms off. With attempt 3a the loop keeps 59.2 degrees at 10 mA (tt), 69.9 degrees at 1 mA (ss) and 58.3 degrees at 10 mA (ff), and the quiescent current over 10 mismatch samples at tt is 41.9 uA to 53.7 uA against the 80 uA limit (`signoff sim signoff/babreg.toml loop --corner X` and `iq --corner tt`).

The amplifier's PMOS mirror was later lengthened to l=3 and its cascode drop raised to 0.35 V for gain at ff, which brings the schematic to 42.8 uVrms at tt (`signoff sim signoff/babreg.toml noise --corner tt --schematic`). The figures on the extracted core are in the results.

A fourth attempt lowered the reference divider's Thevenin resistance at VR1 from 26.7 kohm to 6.7 kohm (seven 5 kohm units, 30 uA from VREF):

| # | Change | tt (uVrms) | ss (uVrms) | Cost | Kept |
|---|---|---|---|---|---|
| 4 | As 3a with the amplifier's PMOS cascode drop at 0.25 V, reference divider of seven 5 kohm units | 41.6 | 40.3 | 30 uA from VREF instead of 7.5 uA | no |

It takes 2.4 uVrms off but still misses 40 uVrms at both corners. It loads VREF with 30 uA against the 10 uA that the architecture's port table allows, and through the bench's 100 ohm reference source it moves the untrimmed VOUT from 1.4985 V to 1.4948 V. The reference divider stays at 20 kohm units.

## Where the rest lies

At 44 uVrms the remaining noise is spread over the mirrors (thermal), the pair (flicker) and the reference divider. Reaching 40 uVrms needs about 20 % less noise power. Doubling the bias once more would cost another 12 uA of quiescent current and move the mirror poles and the 10 mA crossover, and the pair's area is fixed by the drawn core. The reference divider's Thevenin resistance is the remaining lever that costs no quiescent current, because the divider draws from VREF.

## Fifth attempt: the noise gain

The amplifier's input-referred noise reaches VOUT with the noise gain VOUT / VR1. With VR1 at 0.6 V that gain was 2.5; the repair of the amplifier's pair headroom at ff raised VR1 to 5/6 of VREF (0.75 V), which cuts the gain to 2.0 and the noise power of every amplifier device at VOUT by 36 %.

| # | Change | tt (uVrms) | ss (uVrms) | Cost | Kept |
|---|---|---|---|---|---|
| 5 | VR1 at 5/6 of VREF (reference divider of 1 unit over 5), bank A at 0.5, bank B at 1.2 times bank A, with the amplifier's output side widened to stay saturated at the top of its swing | 32.5 | 31.5 | none in area: the reference divider keeps its six 20 kohm units, now 1 over 5 instead of 2 over 4, and its resistance seen from VR1 falls from 26.7 kohm to 16.7 kohm | yes |

The figures are from `signoff run signoff/babreg.toml` on the extracted core. The stretch row is met at tt and ss, and at ff the noise is 34.7 uVrms (row noise_hot). Before this attempt the extracted core gave 42.8 uVrms at tt and 41.5 uVrms at ss. The cut in noise power, 43 % at tt, is more than the 36 % that the gain alone gives; the per-device split that would show where the rest comes from (the lower divider resistance, the wider output devices) was not run.
