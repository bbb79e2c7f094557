# Residue error with mismatch at ss_cold: the folding nodes during slewing

## Seen

`make residue-corners` ran the `residue` bench with ten mismatch samples at ss_cold and at ff_hot. With the final circuits (commit d25d8ef) every sample at ff_hot stayed within 0.28 to 0.50 mV, but at ss_cold three of ten exceeded 1.6 mV, the worst 8.2 mV (sample 2), where the same bench without mismatch gives about 0.3 to 0.5 mV and the locked row at tt gives 0.26 to 0.78 mV. With the reworked bootstrap driver that was later reverted, seven of ten exceeded 1.6 mV (worst 25.2 mV), and the OTA and bias before their last rework gave 0.89 to 13.8 mV, so the weakness predates both. In sample 2, with the reverted driver, the error fell only from about 100 mV at 29 ns to 12 to 28 mV at 46 ns, and the folding node on one side (fa or fb) sat near 1.1 V, close to the tail, for 5 to 20 ns after phi2 rose, while the other stayed at 0.13 V.

## Cause

Each NMOS sink carries half the tail current and the folded branch current (about 55 + 15 µA at tt), less than the whole tail (about 110 µA). When the summing nodes step at the start of amplification and the input pair slews, one input device takes more than its sink can carry, the NMOS cascode on that side turns off, and the folding node charges up towards the tail.

What sets the length of that slewing is the output on the same side. With its cascode off it rises on its PMOS source alone, about 8 µA at ss_cold into about 0.55 pF, so at 15 mV/ns, and the common-mode loop holds the falling output to about the same pace. In sample 2 the rising output had 0.45 V to go and got there only at about 30 ns. The folding node came back down as the slewing ended, which left 10 ns of linear settling at a 40 MHz crossover. At ss, 1.7 V and -40 °C the branch current is lowest, and a sample's offset decides how far the rising output has to go.

## Fix

Each side of the OTA now has a slew boost (XSA, XMA, XRA and XUA on side a, matched on side b). An lvt sensor on the folding node pulls on a PMOS mirror whose output device adds current to the output on that side, which is the rising one. A 400 kΩ resistor holds the mirror gate at vdda until the sensor sinks about 2 µA, so the booster starts with fa at 0.65 V at ss_cold and 0.52 V at ff_hot, against 0.17 and 0.30 V while the OTA settles, and gives up to about 90 µA. Over the ten samples at ss_cold, every folding node is back under 0.3 V by 13.5 ns into amplification instead of 26 ns, and every output is within 10 mV of its final value by 25.5 ns instead of 36.5 ns. The booster carries nothing in small-signal operation, and the loop figures moved by at most 0.54 MHz and 0.2°.

The figures below come from runs of 2026-12-21 on commit 29716c6, against the same commands on commit 54ed20f.

| check | command | before | after |
|---|---|---|---|
| residue with mismatch, ss_cold | `signoff sim signoff/rajpipe.toml residue --corner ss_cold --samples 10` | 0.251 to 8.175 mV, three over 1.6 | 0.169 to 0.736 mV |
| residue with mismatch, tt | `signoff sim signoff/rajpipe.toml residue --corner tt,ff_hot --samples 10` | 0.262 to 0.776 mV | 0.167 to 0.521 mV |
| residue with mismatch, ff_hot | same run | 0.275 to 0.502 mV | 0.218 to 0.546 mV |
| residue without mismatch, tt, ss_cold, ff_hot | `signoff sim signoff/rajpipe.toml residue --corner tt,ss_cold,ff_hot --samples 0` | 0.187, 0.393, 0.231 mV | 0.144, 0.080, 0.208 mV |
| loop gain, tt, ss_cold, ff_hot | `signoff sim signoff/rajpipe.toml loop --corner tt,ss_cold,ff_hot` | 74.5, 74.9, 73.0 dB | 74.5, 74.9, 73.0 dB |
| loop gain across the swing | same run | 72.8, 73.5, 68.1 dB | 72.8, 73.5, 68.1 dB |
| differential phase margin | same run | 82.1, 83.1, 82.2° | 82.0, 83.0, 82.0° |
| common-mode phase margin | same run | 67.9, 66.5, 70.1° | 67.8, 66.4, 69.9° |
| crossover | same run | 47.1, 39.8, 56.8 MHz | 46.7, 39.4, 56.3 MHz |
| bias start-up | `signoff sim signoff/rajpipe.toml startup --corner tt,ss_cold,ff_hot` | 0.179, 0.270, 0.120 µs | 0.165, 0.249, 0.103 µs |
| residue error, whole stage, tt and ss_cold | `signoff sim signoff/rajpipe.toml stage --corner tt,ss_cold` | 0.185, 0.317 mV | 0.156, 0.110 mV |
| power while converting, tt | same run | 0.412 mW | 0.420 mW |
| power-down current, worst case | `signoff sim signoff/rajpipe.toml powerdown --corner tt,ss_cold,ff_hot` | 1.112 µA | 1.112 µA |
| wake-up, ss_cold | `signoff sim signoff/rajpipe.toml wake --corner ss_cold` | 0.223 µs | 0.223 µs |
| wake-up after a long power-down, ff_hot | `signoff sim signoff/rajpipe.toml wake_long --corner ff_hot` | 0.322 µs, 2.248 V of bootstrap stress | 0.322 µs, 2.247 V |

The wake figures before the change are the CI run of commit 595b600, whose circuits are those of 54ed20f. Over seeds 1 to 24 of the ss_cold residue deck, the worst sample was 0.88 mV and the mean 0.43 mV, against 8.2 mV and 1.3 mV, five over 1.6 mV, before. That worst sample has settled to within 0.2 mV by 40 ns, and most of its error is a per-code pattern that stays to the end of the phase.

### Attempts

The trials reran the ss_cold decks of the `residue` run above with the trial cell in place of the OTA, and the `loop` decks likewise. Adding or resizing devices changes the mismatch draws of the cells that follow the OTA, so a sample number does not name the same die from one circuit to the next, and only the spread over the ten samples compares.

| attempt | change | residue at ss_cold, ten samples | loop gain at tt, ss_cold, ff_hot | result |
|---|---|---|---|---|
| clamp | diode-connected lvt NMOS, 4/0.5 µm, from each folding node to vssa | sample 2 from 8.18 to 5.71 mV | | not met |
| branch current times 2 | PMOS sources and both cascode pairs twice as wide, sinks widened to match | 0.25 to 1.50 mV | 71.5, 71.8, 70.2 dB, 66.5 dB across the swing at ff_hot | not met |
| branch current times 3 | as above, with XPD and XND three times as wide and XRL shortened | 0.29 to 1.68 mV | 67.2, 65.7, 67.0 dB, 64.2 dB across the swing at ff_hot | not met |
| branch current times 4.6 | folded branch at half the tail, so each sink carries the whole tail, 318 µA for the OTA and bias at tt | 0.24 to 2.42 mV | 63.98, 62.3, 64.1 dB, 61.0 dB across the swing at ss_cold | not met |
| slew boost | the circuit above | 0.17 to 0.74 mV | 74.5, 74.9, 73.0 dB | met |

The clamp held fa at 0.68 V, but the rising output still climbed on its PMOS source alone. A wider branch speeds the slewing, but it lowers the PMOS-side resistance in step. At 4.6 times the branch current the worst sample had settled but kept a gain error of 0.35 %, and the loop gain fell under its 64 dB row. Without the wider XPD and XND, three times the PMOS gate area held vbpl near vdda for 300 ns after power-up, and four samples ended with 6 to 270 mV.

In the first versions of the slew boost, without XRA, a mirror ratio of 8 overshot (0.98 mV at worst) and one of 2 left the slewing too long (1.17 mV). Without XRA the mirror gate recovers only as 1/t once the sensor turns off, and the booster still carried 16 nA 40 ns after its event, in line with the gain error of about 0.06 % that those versions showed. An output device at 0.5 µm also leaked about 40 nA at ff_hot, and its drain conductance cost 1.5 dB of loop gain there.
