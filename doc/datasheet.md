# rajpipe datasheet

rajpipe is the first stage of an 8-bit, 10 MS/s pipelined ADC on SKY130 at 1.8 V. It resolves 2.5 bits with six comparators and hands the back end a residue amplified by four over ±0.5 V. The comparator bank (six comparators and the ladder) is drawn, and every figure that involves it comes from its extracted netlist. The other blocks are schematics with estimated wire loads. Each figure names the sign-off run that made it.

## Transfer function

With vref = 0.5 V differential and the input vin in [-0.5, 0.5] V, comparator j trips at (2j - 7)/8 x vref, that is at ±62.5, ±187.5 and ±312.5 mV. With k the number of comparators that tripped, the residue is

    vres = 4 vin - (k - 3) vref

and the 8-bit code is X = 32 k + B, with B the back end's 6-bit code of vres over ±0.5 V. The ideal transition j lies at X = 32 j + 16. Each DAC capacitor is switched by its own comparator, so a late or bubbled decision still subtracts exactly what k says, and X is right as long as the residue stays inside ±0.5 V. That gives every comparator ±62.5 mV of tolerance before calibration matters.

## Pins

| pin | direction | level | function |
|---|---|---|---|
| vdda, vssa | supply | 1.7 to 1.9 V | analog supply |
| vddd, vssd | supply | 1.7 to 1.9 V | clock generator and logic supply |
| vinp, vinn | input | 0.9 V ± 0.25 V | differential input, ±0.5 V full scale |
| vrefp, vrefn | input | 1.15 V, 0.65 V | DAC reference, switching charge only |
| ladder_top, ladder_bottom | input | 1.15 V, 0.65 V | comparator ladder reference, about 14 uA |
| vcm | input | 0.9 V | output common mode and CMFB reference |
| voutp, voutn | output | 0.9 V ± 0.25 V | residue into the next stage's sampling capacitance of 100 fF a side, valid 40 ns after amplification starts |
| clk | input | 10 MHz, 50 % | high samples, low amplifies |
| pd | input | logic (vddd) | power-down, active high; level-shifted to vdda inside the bias, clk may stop while it is high |
| t1 to t6 | output | logic | comparator decisions, held through the next sampling phase |
| trimj_3 to trimj_0 | input | logic (vddd) | comparator j's trim, sign (1 = lower transition) and magnitude, decoded on vddd |

## Timing

clk falling starts a conversion. phi1e opens the summing-node switches first and freezes the sampled charge, phi1 opens the input switches and the output short 0.31 to 0.45 ns later (0.495 ns at ss, 1.7 V, 85 C), and the comparators are strobed as phi1e falls. phi2 rises after a gap of at least 1.31 ns (ff_hot; the lead and the gap from `clocks` in the CI run of 2026-12-21, commit 5deb48b), Cf flips to the output and each DAC unit goes to vrefp or vrefn as its own comparator decides. The residue is judged 40 ns into amplification and sampled by the next stage at clk rising. The residue holds only until phi2 falls, just after clk rises, so the next stage must open its sampling switch by clk rising.

The calibration logic samples t and the back-end code at clk rising. The back-end code of conversion n arrives with the decisions of conversion n + 1 (a latency of one conversion in the benches), and the logic delays t to match.

## Calibration registers

| register | default | meaning |
|---|---|---|
| mu | 4 | estimate step per disagreeing result, 8-bit LSB |
| delta | 5 | dead zone half-width before the code moves, LSB |
| step | 4 | estimate correction when the code moves, LSB |
| code j | 0 | comparator j's trim in -7 to +7, preset and read back as sign-magnitude |

The defaults come from the model. A sweep of mu, delta and S at a back-end latency of 4 (`tools/calibration_choice.py`, recorded in "Choice of the calibration registers") found mu = 4 and S = 4 the only pair that converges within 1000 conversions with the smallest trim step measured (11.6 mV) and ends within 13.4 mV, with no code moving at rest, with the largest (45.5 mV).

The logic ignores results while pd is high, for 16 conversions after pd falls or after reset (pd and rst_n load that count without a clock edge, so clk may stop during power-down) and while cal_en is low, clears every result in flight when pd rises or cal_en falls, and holds a comparator for one back-end latency after its code changes. Codes survive power-down and are cleared only by rst_n.

## Behavioural model

The model in `model/` follows the stage's equations, so the converter can be run for thousands of conversions where transistors manage a hundred. Each model bench first simulates the blocks at its own corner and takes its parameters from them.

| part | what the model does | parameters from |
|---|---|---|
| residue | vres = (Ctotal / Cf) vin - vref sum s_j C_j / Cf, less vres / (1 + T(vres)) for the loop gain T, which falls parabolically in dB from mid-scale to +-0.5 V | `loop` deck at the corner (gain at mid-scale and at +-0.25 V a side) |
| settling | slewing until the rest of the step is what the loop can follow, then two poles from the crossover and the phase margin, judged 40 ns into amplification | `loop` deck, and the input pair's tail current |
| noise | kT/C of both sampling sides and the OTA's output noise divided by the stage gain | `.noise` of the amplification network, an estimate with ideal switches |
| capacitors | each 7 x 7 um MIM unit drawn with 0.47 % / sqrt(W L), both sides apart | the kit's combined models |
| comparators | offset, 1 mV rms of input noise (an estimate, not simulated), and the transition of each code -7 to +7 | bisection on the comparator cell at the taps of comparators 4, 5 and 6; comparators 1 to 3 are the same cell with sides swapped |
| back end | ideal 6-bit quantiser of the residue over +-0.5 V, clipped at both ends | |
| logic | a bit-true copy of `rajpipe_calibration`, which `logic_bench` checks against the RTL every clock | |

## Performance

Every figure is from the CI run of 2026-12-21 on commit 5deb48b unless a line names another run. Figures that involve the comparators or the ladder come from the extracted bank, the model's from block simulations at each corner with the extracted comparator, and the rest from schematics. The limits are the specification's. A row marked "budget" holds a figure that the design plan sets for one block. The residue, loop and wake-up figures are with 100 fF a side of next-stage sampling capacitance. A heavier load slows the settling, and with 0.43 pF a side the residue error misses 1.6 mV at ss and 1.7 V.

| parameter | condition | min | typ (tt) | max | unit |
|---|---|---|---|---|---|
| SNDR, full-scale sine at 0.78 MHz, 64 conversions | transistors, all corners | 49.91 | 50.14 | 50.10 | dB |
| SNDR, full-scale coherent sine, 4096 points | model, mismatch and noise, after calibration, all corners | 49.53 | 49.58 | 49.62 | dB |
| INL / DNL of the 8-bit code | model, slow ramp, tt (`make linearity`, commit 5deb48b) | | 0.053 / 0.094 | | LSB |
| residue error, 40 ns into amplification, every code near +-0.47 V | all corners | | 0.176 | 0.203 | mV |
| residue error less the common offset | 10 mismatch samples at tt | 0.167 | | 0.521 | mV |
| residue error less the common offset | 10 mismatch samples at ss_cold and ff_hot (`make residue-corners`, commit cd1b27f) | 0.169 | | 0.736 | mV |
| model against transistors, residue of every code | all corners | | 0.101 | 0.130 | mV |
| input-referred noise, kT/C and OTA | model estimate from `.noise`, all corners | 0.150 | 0.182 | 0.216 | mV rms |
| calibrated comparator transition error | logic for 100 conversions from the model's codes, 10 mismatch samples a corner | 8.1 | 20.6 | 22.1 | mV |
| raw comparator transition error at code zero | 10 mismatch samples a corner | | 87.9 | 95.7 | mV |
| raw offset sigma of one comparator (budget 15 to 50 mV) | 10 mismatch samples a corner | 22.8 | 34.0 pooled | 49.7 | mV |
| convergence from offsets up to +-150 mV, L = 1 and 4 | model with the extracted trim steps; not converged at ss_cold, where +-7 codes reach only +110 and -91 mV | 834 | 838 | | conversions |
| single trim step (budget 17 to 50 mV) | extracted, comparators 4 and 6, all corners | 11.5 | 17.2 to 36.7 | 45.5 | mV |
| comparator decision at 1 mV (budget 1.5 ns) | extracted, all corners | 1.17 | 1.57 | 2.35 | ns |
| systematic transition error of the drawn bank | code zero, no mismatch | | 4.09 | 4.58 | mV |
| OTA loop gain, amplification network and next-stage load | all corners | 73.0 | 74.5 | 74.9 | dB |
| loop gain with each output 0.25 V from mid-scale | all corners | 68.1 | 72.8 | 73.5 | dB |
| differential / common-mode phase margin | all corners | 82.0 / 66.4 | 82.0 / 67.8 | | deg |
| loop crossover | all corners | 39.4 | 46.7 | 56.3 | MHz |
| bias start-up | slow ramp, fast ramp, pd release, zero-current state | | 0.165 | 0.249 | us |
| wake-up to a settled residue | 2 us power-down / long power-down | | 0.122 | 0.322 | us |
| power while converting | 10 MS/s | | 0.416 | | mW |
| power-down current, every pin, trim bits set | 85 C, vddd 1.7 and 1.9 V | | 0.171 | 1.113 | uA |
| largest voltage across a bootstrap device (project row, open) | every rise of phi1, in conversion and after a long power-down, and more with vddd above vdda | 2.086 | 2.115 | 2.238 | V |
| comparator energy per decision, vdda and vddd charge (stretch 150 fJ) | extracted, all corners | 365 | 416 | 485 | fJ |
| clock non-overlap | all corners and ss_hot | 1.31 | 1.57 | 2.21 | ns |
| logic setup / hold slack at 10 MHz | stock OpenROAD flow on sky130hd, slow and fast, 5 % derate, routed | | 65.48 / 0.144 | | ns |

The comparator's schematic and extracted figures, and the attempts on its decision time and trim reach, are in the design notes "Comparator trim reach at ss_cold" and "Comparator layout: offset and speed from the wiring".

## Plots

The transistor spectrum and the residue are drawn by `tools/plots.py` from the tt run folders of the same CI run, and so are the model's spectrum, the calibration and the trim steps, from the model benches' records. The residue plot shows the `stage` bench's conversions, which trim presets take to about +-0.47 V on every code. The layout is drawn by `layout/rajpipe_bank.py --png` from the script itself.

![Spectrum of the 8-bit code on transistors](plots/sine_spectrum.png)

![Residue and its error 40 ns into amplification](plots/residue.png)

![Spectrum of the model's 4096-point sine](plots/model_spectrum.png)

![Calibration converging from offsets of 150 mV](plots/calibration.png)

![Trim steps against code](plots/trim_steps.png)

![Layout of the comparator bank](plots/bank_layout.png)
