# Corner crossings

Each block's shortest bench at the crossings of the specification's ranges, outside CI. Run of 2026-12-21 09:02 UTC on commit cd1b27f, no mismatch, the drawn comparator extracted and the other blocks schematic, by `make crossings` (`signoff sim signoff/crossings.toml startup loop residue comparator clocks powerdown --corner ff_hot_low_supply_high_passives,ff_hot_low_supply,ss_cold_low_passives,ff_hot_logic_low,ss_cold_logic_high,ss_hot --samples 0 -j 7 --out build/crossings`, exit 0).

| corner | process | analog supply | logic supply | temperature | passives |
|---|---|---|---|---|---|
| ff_hot_low_supply_high_passives | ff | 1.7 V | 1.7 V | 85 C | high |
| ff_hot_low_supply | ff | 1.7 V | 1.7 V | 85 C | low |
| ss_cold_low_passives | ss | 1.7 V | 1.7 V | -40 C | low |
| ff_hot_logic_low | ff | 1.9 V | 1.7 V | 85 C | low |
| ss_cold_logic_high | ss | 1.7 V | 1.9 V | -40 C | high |
| ss_hot | ss | 1.7 V | 1.7 V | 85 C | high |

## rajpipe_bias (`startup`)

| corner | bias_startup (us, at most 1.0) | slow_us | fast_us | pd_us | current_ua | off_ua |
|---|---|---|---|---|---|---|
| ff_hot_low_supply_high_passives | 0.145713 met | 0 | 0.13764 | 0.14571 | 35.023 | 0.0564 |
| ff_hot_low_supply | 0.112173 met | 0 | 0.11008 | 0.1106 | 49.298 | 0.056734 |
| ss_cold_low_passives | 0.187928 met | 0 | 0.18793 | 0.16015 | 38.08 | 1.8344e-05 |
| ff_hot_logic_low | 0.102931 met | 0 | 0.099035 | 0.10286 | 52.115 | 0.082808 |
| ss_cold_logic_high | 0.249481 met | 0 | 0.24948 | 0.21143 | 27.852 | 1.8344e-05 |
| ss_hot | 0.168945 met | 0 | 0.16663 | 0.16438 | 33.839 | 0.0011569 |

## rajpipe_ota (`loop`)

| corner | loop_gain (dB, at least 64) | ota_phase_margin (deg, at least 60) | ota_cm_phase_margin (deg, at least 60) | swing_gain_db | unity_mhz |
|---|---|---|---|---|---|
| ff_hot_low_supply_high_passives | 73.7997 met | 83.2466 met | 67.4282 met | 71.031 | 36.229 |
| ff_hot_low_supply | 72.005 met | 82.283 met | 69.648 met | 68.017 | 53.946 |
| ss_cold_low_passives | 73.4425 met | 81.7047 met | 67.9299 met | 71.933 | 60.125 |
| ff_hot_logic_low | 73.0098 met | 82.0445 met | 69.9228 met | 68.134 | 56.303 |
| ss_cold_logic_high | 74.8547 met | 83.0221 met | 66.4241 met | 73.486 | 39.415 |
| ss_hot | 72.7096 met | 82.9685 met | 67.8044 met | 70.498 | 36.228 |

## rajpipe_mdac (`residue`)

| corner | error_mv | offset_mv | worst_code |
|---|---|---|---|
| ff_hot_low_supply_high_passives | 0.143 | -0.004 | 0 |
| ff_hot_low_supply | 0.203 | -0.001 | 0 |
| ss_cold_low_passives | 0.223 | -0.001 | 6 |
| ff_hot_logic_low | 0.329 | 0 | 0 |
| ss_cold_logic_high | 0.091 | 0.001 | 1 |
| ss_hot | 0.155 | 0.002 | 6 |

## rajpipe_comparator (`comparator`)

| corner | comparator_energy (fJ, at most 150) | step_min_mv | step_max_mv | decision_ns | offset_mv |
|---|---|---|---|---|---|
| ff_hot_low_supply_high_passives | 384.471 missed | 20.693 | 41.623 | 1.2624 | -1.5236 |
| ff_hot_low_supply | 384.381 missed | 20.693 | 41.623 | 1.2619 | -1.4855 |
| ss_cold_low_passives | 364.848 missed | 11.697 | 27.854 | 2.3632 | -1.1588 |
| ff_hot_logic_low | 461.897 missed | 21.244 | 42.174 | 1.2385 | -1.5407 |
| ss_cold_logic_high | 395.669 missed | 12.248 | 29.506 | 2.2368 | -1.1344 |
| ss_hot | 373.402 missed | 16.104 | 30.424 | 2.3237 | -1.2513 |

## rajpipe_clocks (`clocks`)

| corner | clock_nonoverlap (ns, at least 1.0) | clock_early_phase (ns, at least 0.3 and at most 0.5) | pd_ua |
|---|---|---|---|
| ff_hot_low_supply_high_passives | 1.59543 met | 0.370911 met | 0.022606 |
| ff_hot_low_supply | 1.59543 met | 0.370911 met | 0.022606 |
| ss_cold_low_passives | 1.90784 met | 0.446571 met | 0.0059106 |
| ff_hot_logic_low | 1.59543 met | 0.370911 met | 0.022606 |
| ss_cold_logic_high | 1.42928 met | 0.348817 met | 0.005659 |
| ss_hot | 2.21059 met | 0.495012 met | 0.0070519 |

## rajpipe_stage (`powerdown`)

| corner | powerdown_current (uA, at most 2) | digital_ua | trim_bits_high |
|---|---|---|---|
| ff_hot_low_supply_high_passives temp=85 vddd=1.7 | 0.790723 met | 0.22923 | 24 |
| ff_hot_low_supply_high_passives temp=85 vddd=1.9 | 0.86614 met | 0.30429 | 24 |
| ff_hot_low_supply temp=85 vddd=1.7 | 0.789827 met | 0.22928 | 24 |
| ff_hot_low_supply temp=85 vddd=1.9 | 0.865288 met | 0.30429 | 24 |
| ss_cold_low_passives temp=85 vddd=1.7 | 0.0321146 met | 0.010175 | 24 |
| ss_cold_low_passives temp=85 vddd=1.9 | 0.0336202 met | 0.010699 | 24 |
| ff_hot_logic_low temp=85 vddd=1.7 | 1.03735 met | 0.23111 | 24 |
| ff_hot_logic_low temp=85 vddd=1.9 | 1.11305 met | 0.30488 | 24 |
| ss_cold_logic_high temp=85 vddd=1.7 | 0.0321423 met | 0.010068 | 24 |
| ss_cold_logic_high temp=85 vddd=1.9 | 0.0337409 met | 0.010658 | 24 |
| ss_hot temp=85 vddd=1.7 | 0.0321423 met | 0.010068 | 24 |
| ss_hot temp=85 vddd=1.9 | 0.0337409 met | 0.010658 | 24 |

## Misses

- comparator_energy at ff_hot_low_supply_high_passives: 384.471 fJ (at most 150) (stretch row, gates nothing)
- comparator_energy at ff_hot_low_supply: 384.381 fJ (at most 150) (stretch row, gates nothing)
- comparator_energy at ss_cold_low_passives: 364.848 fJ (at most 150) (stretch row, gates nothing)
- comparator_energy at ff_hot_logic_low: 461.897 fJ (at most 150) (stretch row, gates nothing)
- comparator_energy at ss_cold_logic_high: 395.669 fJ (at most 150) (stretch row, gates nothing)
- comparator_energy at ss_hot: 373.402 fJ (at most 150) (stretch row, gates nothing)
