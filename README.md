# rajpipe

rajpipe is the 2.5-bit first stage of an 8-bit, 10 MS/s pipelined ADC, built as a hard macro on SKY130 at 1.8 V for the eye-monitor path of an optical-link receiver. It samples a ±0.5 V differential input, resolves it with six comparators into one of seven codes, and amplifies the residue by four into ±0.5 V for the back end. The comparators are deliberately small. Their offsets are estimated in the background from the back-end code and removed with a 4-bit signed capacitive trim in each comparator, by calibration logic written in SystemVerilog that runs inside ngspice through d_cosim and Verilator. The method follows "Background Digital Calibration of Comparator Offsets in Pipeline ADCs" (Ginés, Peralías, Rueda), sections III.A to III.D.

## Block diagram

```
             vinp/vinn                                              voutp/voutn
  ──────────────┬──────────────► rajpipe_mdac ◄──── rajpipe_ota ───────►  next stage
                │               (flip-around, 8 MIM    (folded cascode,
                │                units a side, boot-    SC CMFB)
                │                strapped switches)        ▲
                │                     ▲  dp/dn             │ vbp vbpc vbnc vbn
                ▼                     │                    │
         rajpipe_subadc ──────────────┘             rajpipe_bias ── vcmi (0.5 V)
         (6 StrongARM comparators         (constant-gm, start-up, pd)
          with 4-bit trim, ladder)
                │ t[6:1]          ▲ trim1..6[3:0]
                ▼                 │
         rajpipe_calibration (SystemVerilog) ◄── back-end code B[5:0]

  clk, pd ──► rajpipe_clocks (phi1, phi1e, phi2, strobe; vddd)
```

The blocks are hand-written SPICE subcircuits under `cells/`, one block a file. `rajpipe_subadc` and `rajpipe_stage` are the parents. The logic is in `rtl/`. The comparator bank (`rajpipe_subadc` with its six comparators and the ladder) is drawn by `layout/rajpipe_bank.py`, and every bench that uses it simulates its extracted netlist.

| block | what it holds |
|---|---|
| `rajpipe_bias` | constant-gm loop on a `res_high_po` resistor around an lvt PMOS replica of the OTA input device, start-up injector, pd level shift to vdda (pda, pdab), power-down clamps, vcmi divider with 1.8 pF of MIM decoupling |
| `rajpipe_ota` | fully differential folded cascode with an lvt PMOS input pair, double NMOS cascodes, a slew boost on each folding node and a switched-capacitor CMFB, outputs and CMFB control held at vcm in power-down |
| `rajpipe_mdac` | flip-around array of 7 x 7 um MIM units (Cf = 2 units, one unit per comparator), bootstrapped input and flip switches, NMOS summing-node switches at vcmi, lvt reference switches, output short in phi1 |
| `rajpipe_comparator` | four-input StrongARM with an lvt input group, 4-bit sign-magnitude MOS-capacitor trim on the integration nodes, trim decoding and decision latch on vddd; drawn |
| `rajpipe_ladder` | 16-segment `res_high_po` ladder on its own pins with a dummy segment at each end, power-down switch, tap decoupling; drawn |
| `rajpipe_clocks` | non-overlapping phi1, early phi1e, phi2 and the comparator strobe from clk, gated by pd |
| `rajpipe_calibration` | per-comparator offset estimate and up/down trim code, valid bits through the back-end latency, preset and read-back |

## Results

Every figure is from the CI run of 2026-12-21 on a clean clone of commit 5deb48b (`.ci/run`, which runs `make check` and so `signoff run` on both configurations), unless a line names another run. The comparator bank is drawn, so every row that involves the comparators or the ladder (the whole-stage rows, `transitions`, `comparator`, the model's trim steps and the bank row) simulates the netlist extracted from its layout, and the other blocks are schematics with estimated wire loads. The model rows come from the behavioural model with parameters from block simulations at each corner. `signoff/rajpipe.toml` ended in SIGNOFF OPEN, with every failure on `signoff/pending`, and `signoff/rajpipe_bank.toml` in SIGNOFF PASS.

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| SNDR, full-scale sine, whole stage with logic (`sine`, extracted bank) | at least 46 dB | 50.14 | 50.10 | 49.91 | met |
| residue error 40 ns into amplification, every code near +-0.47 V, 100 fF of next-stage load a side (`stage`, extracted bank) | at most 1.6 mV | 0.176 | 0.107 | 0.203 | met |
| residue error less the common offset, 10 mismatch samples (`residue`) | at most 1.6 mV | 0.167 to 0.521 | | | met |
| calibrated transition error after 100 conversions of the logic from the model's codes, 10 mismatch samples (`transitions`, extracted bank) | at most 40 mV | 20.6 | 22.1 | 20.8 | met |
| raw transition error at code zero, 10 samples (stretch, extracted bank) | at most 150 mV | 87.9 | 95.7 | 84.0 | met |
| loop gain (`loop`) | at least 64 dB | 74.5 | 74.9 | 73.0 | met |
| differential phase margin (`loop`) | at least 60 deg | 82.0 | 83.0 | 82.0 | met |
| common-mode phase margin (`loop`) | at least 60 deg | 67.8 | 66.4 | 69.9 | met |
| bias start-up, four cases (`startup`) | at most 1 us | 0.165 | 0.249 | 0.103 | met |
| wake-up after 2 us of power-down with clk stopped (`wake`) | at most 1 us | 0.122 | 0.223 | 0.222 | met |
| code bits changed across power-down (`wake`) | 0 | 0 | 0 | 0 | met |
| wake-up after a long power-down, floating nodes at either rail (`wake_long`, project row) | at most 1 us | 0.222 | 0.223 | 0.322 | met |
| code bits changed across a long power-down (`wake_long`, project row) | 0 | 0 | 0 | 0 | met |
| largest voltage across a bootstrap device, at every rise of phi1 in conversion and after a long power-down, more with vddd above vdda (`wake_long`, project row) | at most 1.95 V | 2.115 | 2.086 | 2.238 | missed, listed |
| power-down current at 85 C, vddd at 1.7 and 1.9 V, every trim bit set (`powerdown`) | at most 2 uA | 0.171 | 0.034 | 1.113 | met |
| power while converting (`stage`) | at most 5 mW | 0.416 | | | met |
| clock non-overlap (`clocks`, project row, also 2.21 ns at ss_hot) | at least 1 ns | 1.57 | 1.91 | 1.31 | met |
| phi1e lead on phi1 (`clocks`, project row, also 0.495 ns at ss_hot) | 0.3 to 0.5 ns | 0.366 | 0.447 | 0.312 | met |
| comparator energy per decision (stretch, extracted) | at most 150 fJ | 416 | 365 | 485 | missed, listed |
| convergence from offsets up to +-150 mV, L = 1 and 4 (`model_calibration`, model, extracted trim steps) | at most 1000 conversions | 838 | not converged | 834 | missed at ss_cold, listed |
| SNDR with mismatch and noise after calibration, 4096 points (`model_sndr`, model) | at least 46 dB | 49.58 | 49.62 | 49.53 | met |
| model against transistors, residue of every code (`model_match`) | at most 1 mV | 0.101 | 0.100 | 0.130 | met |
| logic against its bit-true model, 17 cases (`logic_bench`) | 0 failures | 0 | | | met |
| unknown outputs after reset (`logic_reset`, Icarus) | 0 | 0 | | | met |
| setup slack at 10 MHz, slow and fast corners, 5 % derate, routed (`logic_flow`) | at least 0 ns | 65.48 | | | met |
| hold slack, same run (`logic_flow`) | at least 0 ns | 0.144 | | | met |
| detailed-route DRC and antenna violations (`logic_flow`) | 0 | 0 | | | met |
| systematic transition error of the bank at code zero (`bank`, extracted, bank configuration) | at most 5 mV | 4.09 | 3.11 | 4.58 | met |
| DRC (KLayout and Magic) and LVS of the comparator, the ladder and the bank | clean, matched | | | | met |

The power-down current counts the logic supply too, because the comparators' latches and trim decoders and the clock generator run on vddd. The five planted faults were caught in that run: the n-side CMFB sense capacitor tied to outp (`loop_gain`), the start-up injector's pull-down removed (`bias_startup`), the OTA's NMOS cascode gates tied to vdda, which the model carries into its SNDR (`sndr`, 21.0 to 33.8 dB over the three corners), the hold after a code change removed from the logic (`logic_bench`), and two ladder taps swapped in the layout script (`lvs` of the ladder). The drawn comparator is 1588 um² and the bank 29419 um².

The whole CI run took 28 minutes of wall time on eight cores (27 min 41 s), against 19 minutes for the run of commit 834e39f before `transitions` started from the model's codes, because each of its 30 runs now measures the comparator's trim table for the model before it starts the logic. Every other figure of the two runs is the same. The clean-clone CI run of commit 504932d, which changed documents only, gave the same figures and took 49 minutes (328 CPU-minutes), over the 150 CPU-minutes that a two-core machine allows, so the run time stands on `signoff/pending`. Outside CI, `make crossings` (commit cd1b27f, the same circuits) found every row met at the six crossings except the stretch energy row, and `make residue-corners` (commit cd1b27f) found the ten mismatch samples within 0.74 mV at ss_cold and 0.55 mV at ff_hot. The raw offset of each comparator over the ten samples of `transitions` has a sigma of 22.8 to 49.7 mV in the CI run, inside the 15 to 50 mV that the design plan budgets. The misses that remain stand on `signoff/pending` with their analysis: the bootstrap stress, and the drawn comparator's slower decision and shorter trim steps, which keep 150 mV offsets out of reach at ss_cold and so stop the model's convergence there.

## Getting started

The project needs the tools of this machine kind: ngspice 45 with XSPICE, Verilator, Icarus Verilog, Magic, netgen and KLayout, Yosys, OpenROAD and its stock flow scripts under `$FLOW_HOME`, the SKY130 kit under `$PDK_ROOT`, Python 3 with the packages in `requirements.txt`, and `signoff`, the sign-off command that judges every row of the specification. Only a last line of `SIGNOFF PASS` from `signoff run` is a sign-off. `SIGNOFF OPEN` means that everything failing stands on `signoff/pending`.

On a fresh machine, the main job (the whole stage converting a full-scale sine at the typical corner, printing its SNDR) is

    python3 -m pip install -r requirements.txt && make sine

and the tests (the unit tests, the d_cosim smoke test and the whole sign-off of both configurations, as CI runs them) are

    python3 -m pip install -r requirements.txt && make check

`make check` runs `signoff run` on `signoff/rajpipe.toml` (every row of the specification, with the drawn bank extracted) and on `signoff/rajpipe_bank.toml` (DRC, LVS and extraction of the drawn bank and its own row). `.ci/run` installs what it needs, runs `make check`, remakes the residue plot from that run under `build/plots/` and prints `signoff/pending`.

`make logic` runs the calibration logic's Verilator bench and Icarus reset test alone, and `make flow` takes the logic through the stock OpenROAD flow as its bench does.

Longer runs are make targets whose results are committed under `doc/`: `make crossings` runs each block's shortest bench at the corner crossings (`doc/crossings.md`), `make residue-corners` runs the residue bench's mismatch samples at ss_cold and ff_hot (`doc/residue_corners.md`), `make linearity` gives the model's INL and DNL over a slow ramp (`doc/linearity.md`), `tools/calibration_choice.py` sweeps the calibration registers on the model (`doc/calibration_choice.md`), and `make plots` remakes the datasheet plots.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | the SPICE subcircuits |
| `rtl/` | the calibration logic and its d_cosim wrapper |
| `tb/` | the logic's Verilator bench and Icarus reset test |
| `flow/` | the OpenROAD flow settings and timing script of the logic |
| `model/` | the behavioural model of the stage, with the bit-true copy of the logic |
| `benches/` | the ngspice decks and their measurement scripts |
| `measure/` | measurement code of the benches, with tests in `tests/` |
| `signoff/` | the sign-off configurations, the corner crossings, the locked limits and the pending list |
| `tools/` | generators of the gm/ID tables, the stage and residue inputs, the plots and the crossing and corner records |
| `layout/` | the gdstk script that draws the comparator bank (`make layout`, GDS under `build/layout/`) |
| `doc/` | datasheet, design review, design notes, tables and plots |
| `tests/cases/`, `tests/faults/` | test inputs written here, and the planted faults |
