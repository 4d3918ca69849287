# Crossings

This file is written by crossings/run.py (`make crossings`), which runs each block's shortest
bench once at the corners that cross the specification's ranges, on the schematic, with one
nominal sample. These runs are outside CI. A row marked missed here is either kept as an own
corner of the configuration or listed in signoff/pending. The loop bench is not run again at
slow, which CI runs.

Run on 2026-12-25.

| Corner | Conditions |
|---|---|
| slow | ss MOS, 1.08 V, -40 C, wcs passives |
| fast_hot_low | ff MOS, 1.08 V, 105 C, bcs passives |
| tt_wcs | tt MOS, 1.2 V, 27 C, wcs passives |
| tt_bcs | tt MOS, 1.2 V, 27 C, bcs passives |
| ss_bcs | ss MOS, 1.08 V, -40 C, bcs passives |
| ff_wcs | ff MOS, 1.32 V, 105 C, wcs passives |

## mirror: input mirror and test source

| Corner | ratio_change_pct | pin_v | pedestal_ua | Rows |
|---|---|---|---|---|
| slow | 0.020213 | 0.7214 | 3.11 | mirror_ratio_change, met on the schematic: 0.0202133 % (at most 0.2) at slow; pin_voltage, met on the schematic: 0.721404 V (at most 0.9) at slow |
| fast_hot_low | 0.037693 | 0.48899 | 3.0836 | mirror_ratio_change, met on the schematic: 0.0376932 % (at most 0.2) at fast_hot_low; pin_voltage, met on the schematic: 0.488992 V (at most 0.9) at fast_hot_low |
| tt_wcs | 0.020261 | 0.61553 | 3.1056 | mirror_ratio_change, met on the schematic: 0.0202613 % (at most 0.2) at tt_wcs; pin_voltage, met on the schematic: 0.615527 V (at most 0.9) at tt_wcs |
| tt_bcs | 0.020266 | 0.61553 | 3.1056 | mirror_ratio_change, met on the schematic: 0.0202656 % (at most 0.2) at tt_bcs; pin_voltage, met on the schematic: 0.615527 V (at most 0.9) at tt_bcs |
| ss_bcs | 0.020215 | 0.7214 | 3.11 | mirror_ratio_change, met on the schematic: 0.020215 % (at most 0.2) at ss_bcs; pin_voltage, met on the schematic: 0.721404 V (at most 0.9) at ss_bcs |
| ff_wcs | 0.036957 | 0.49014 | 3.084 | mirror_ratio_change, met on the schematic: 0.0369565 % (at most 0.2) at ff_wcs; pin_voltage, met on the schematic: 0.490139 V (at most 0.9) at ff_wcs |

## transfer: DAC, pedestal and test currents

| Corner | gain_error_pct | offset_pct | test_current_lo_pct | test_current_hi_pct | Rows |
|---|---|---|---|---|---|
| slow | -0.3625 | -0.078125 | -0.0135 | -0.20212 | test_current_low, met on the schematic: -0.0135 %FS (at least -0.1, at most 0.1) at slow; test_current_high, missed on the schematic: -0.202125 %FS (at least -0.2, at most 0.2) at slow; gain_error_corners, met on the schematic: -0.3625 %FS (at least -1.5, at most 1.5) at slow; offset_corners, met on the schematic: -0.078125 %FS (at least -0.5, at most 0.5) at slow |
| fast_hot_low | 0.86078 | -0.0029531 | -0.076875 | -1.0315 | test_current_low, met on the schematic: -0.076875 %FS (at least -0.1, at most 0.1) at fast_hot_low; test_current_high, missed on the schematic: -1.0315 %FS (at least -0.2, at most 0.2) at fast_hot_low; gain_error_corners, met on the schematic: 0.860781 %FS (at least -1.5, at most 1.5) at fast_hot_low; offset_corners, met on the schematic: -0.00295313 %FS (at least -0.5, at most 0.5) at fast_hot_low |
| tt_wcs | -0.097969 | -0.053328 | -0.03075 | -0.27613 | test_current_low, met on the schematic: -0.03075 %FS (at least -0.1, at most 0.1) at tt_wcs; test_current_high, missed on the schematic: -0.276125 %FS (at least -0.2, at most 0.2) at tt_wcs; gain_error_corners, met on the schematic: -0.0979688 %FS (at least -1.5, at most 1.5) at tt_wcs; offset_corners, met on the schematic: -0.0533281 %FS (at least -0.5, at most 0.5) at tt_wcs |
| tt_bcs | -0.091094 | -0.053516 | -0.030625 | -0.27575 | test_current_low, met on the schematic: -0.030625 %FS (at least -0.1, at most 0.1) at tt_bcs; test_current_high, missed on the schematic: -0.27575 %FS (at least -0.2, at most 0.2) at tt_bcs; gain_error_corners, met on the schematic: -0.0910938 %FS (at least -1.5, at most 1.5) at tt_bcs; offset_corners, met on the schematic: -0.0535156 %FS (at least -0.5, at most 0.5) at tt_bcs |
| ss_bcs | -0.36219 | -0.077281 | -0.014125 | -0.20187 | test_current_low, met on the schematic: -0.014125 %FS (at least -0.1, at most 0.1) at ss_bcs; test_current_high, missed on the schematic: -0.201875 %FS (at least -0.2, at most 0.2) at ss_bcs; gain_error_corners, met on the schematic: -0.362188 %FS (at least -1.5, at most 1.5) at ss_bcs; offset_corners, met on the schematic: -0.0772813 %FS (at least -0.5, at most 0.5) at ss_bcs |
| ff_wcs | 1.082 | 0.015922 | -0.073 | -1.0045 | test_current_low, met on the schematic: -0.073 %FS (at least -0.1, at most 0.1) at ff_wcs; test_current_high, missed on the schematic: -1.0045 %FS (at least -0.2, at most 0.2) at ff_wcs; gain_error_corners, met on the schematic: 1.08203 %FS (at least -1.5, at most 1.5) at ff_wcs; offset_corners, met on the schematic: 0.0159219 %FS (at least -0.5, at most 0.5) at ff_wcs |

## ota1_loop: first integrator

| Corner | pm_deg | ugf_mhz | Rows |
|---|---|---|---|
| slow | 87.659 | 66.647 | ota1_phase_margin, met on the schematic: 87.6586 deg (at least 60) at slow |
| fast_hot_low | 64.703 | 40.953 | ota1_phase_margin, met on the schematic: 64.7027 deg (at least 60) at fast_hot_low |
| tt_wcs | 84.514 | 54.094 | ota1_phase_margin, met on the schematic: 84.5138 deg (at least 60) at tt_wcs |
| tt_bcs | 72.263 | 54.327 | ota1_phase_margin, met on the schematic: 72.2628 deg (at least 60) at tt_bcs |
| ss_bcs | 76.978 | 62.687 | ota1_phase_margin, met on the schematic: 76.9782 deg (at least 60) at ss_bcs |
| ff_wcs | 77.745 | 42.008 | ota1_phase_margin, met on the schematic: 77.7449 deg (at least 60) at ff_wcs |

## ota2_loop: second integrator and loop filter

| Corner | pm_deg | ugf_mhz | Rows |
|---|---|---|---|
| slow | 64.822 | 62.887 | ota2_phase_margin, met on the schematic: 64.8224 deg (at least 60) at slow |
| fast_hot_low | 70.905 | 60.137 | ota2_phase_margin, met on the schematic: 70.9053 deg (at least 60) at fast_hot_low |
| tt_wcs | 66.847 | 58.788 | ota2_phase_margin, met on the schematic: 66.8467 deg (at least 60) at tt_wcs |
| tt_bcs | 66.743 | 70.143 | ota2_phase_margin, met on the schematic: 66.7427 deg (at least 60) at tt_bcs |
| ss_bcs | 64.904 | 75.009 | ota2_phase_margin, met on the schematic: 64.9038 deg (at least 60) at ss_bcs |
| ff_wcs | 69.893 | 52.295 | ota2_phase_margin, met on the schematic: 69.8934 deg (at least 60) at ff_wcs |

## rzdrv: comparator and DAC drive

| Corner | pulse_error_ps | Rows |
|---|---|---|
| slow | -14.6 | pulse_width, met on the schematic: -14.6 ps (at least -100, at most 100) at slow |
| fast_hot_low | -24.7 | pulse_width, met on the schematic: -24.7 ps (at least -100, at most 100) at fast_hot_low |
| tt_wcs | -7.8667 | pulse_width, met on the schematic: -7.86667 ps (at least -100, at most 100) at tt_wcs |
| tt_bcs | -7.3667 | pulse_width, met on the schematic: -7.36667 ps (at least -100, at most 100) at tt_bcs |
| ss_bcs | -14.1 | pulse_width, met on the schematic: -14.1 ps (at least -100, at most 100) at ss_bcs |
| ff_wcs | -17.4 | pulse_width, met on the schematic: -17.4 ps (at least -100, at most 100) at ff_wcs |

## noise: front-end noise (estimate from .noise)

| Corner | inband_na | Rows |
|---|---|---|
| slow | 7.8864 | front_end_noise, missed on the schematic: 7.88635 nA (at most 4.5) at slow |
| fast_hot_low | 8.2302 | front_end_noise, missed on the schematic: 8.23015 nA (at most 4.5) at fast_hot_low |
| tt_wcs | 8.0486 | front_end_noise, missed on the schematic: 8.04858 nA (at most 4.5) at tt_wcs |
| tt_bcs | 8.0476 | front_end_noise, missed on the schematic: 8.04757 nA (at most 4.5) at tt_bcs |
| ss_bcs | 7.8855 | front_end_noise, missed on the schematic: 7.88548 nA (at most 4.5) at ss_bcs |
| ff_wcs | 8.2406 | front_end_noise, missed on the schematic: 8.24063 nA (at most 4.5) at ff_wcs |

## gate_loop: input mirror's gate-line driver

| Corner | pm_deg | Rows |
|---|---|---|
| slow | 66.193 | gate_driver_phase_margin, met on the schematic: 66.1926 deg (at least 60) at slow cpd=2p; 2 values from 66.193 to 71.263 |
| fast_hot_low | 67.928 | gate_driver_phase_margin, met on the schematic: 67.9279 deg (at least 60) at fast_hot_low cpd=2p; 2 values from 67.928 to 72.388 |
| tt_wcs | 66.971 | gate_driver_phase_margin, met on the schematic: 66.9711 deg (at least 60) at tt_wcs cpd=2p; 2 values from 66.971 to 73.103 |
| tt_bcs | 64.974 | gate_driver_phase_margin, met on the schematic: 64.9741 deg (at least 60) at tt_bcs cpd=2p; 2 values from 64.974 to 69.986 |
| ss_bcs | 64.162 | gate_driver_phase_margin, met on the schematic: 64.1617 deg (at least 60) at ss_bcs cpd=2p; 2 values from 64.162 to 68.148 |
| ff_wcs | 68.751 | gate_driver_phase_margin, met on the schematic: 68.7513 deg (at least 60) at ff_wcs cpd=2p; 2 values from 68.751 to 74.06 |

## mirror_eq_loop: input mirror's Vds equalizer

| Corner | pm_deg | Rows |
|---|---|---|
| slow | 82.582 | mirror_equalizer_phase_margin, met on the schematic: 82.5817 deg (at least 60) at slow |
| fast_hot_low | 81.428 | mirror_equalizer_phase_margin, met on the schematic: 81.4284 deg (at least 60) at fast_hot_low |
| tt_wcs | 81.546 | mirror_equalizer_phase_margin, met on the schematic: 81.5465 deg (at least 60) at tt_wcs |
| tt_bcs | 79.55 | mirror_equalizer_phase_margin, met on the schematic: 79.5502 deg (at least 60) at tt_bcs |
| ss_bcs | 80.84 | mirror_equalizer_phase_margin, met on the schematic: 80.8398 deg (at least 60) at ss_bcs |
| ff_wcs | 80.948 | mirror_equalizer_phase_margin, met on the schematic: 80.9475 deg (at least 60) at ff_wcs |

## dac_charge: DAC charge per pulse with the held dump node

| Corner | charge_error_pct | Rows |
|---|---|---|
| slow | 0.22857 | no row |
| fast_hot_low | 0.14115 | no row |
| tt_wcs | 0.19177 | no row |
| tt_bcs | 0.17313 | no row |
| ss_bcs | 0.22296 | no row |
| ff_wcs | 0.11376 | no row |

## loop_half: whole circuit at half scale

| Corner | mean_error_pct | longest_run | out1_min_v | out1_max_v | sum_min_v | sum_max_v | Rows |
|---|---|---|---|---|---|---|---|
| slow | not run | not run | not run | not run | not run | not run | no row |
| fast_hot_low | 0.48828 | 4 | 0.30217 | 0.66704 | 0.3458 | 0.43845 | no row |
| tt_wcs | -0.24414 | 3 | 0.41769 | 0.67556 | 0.40343 | 0.47293 | no row |
| tt_bcs | -0.24414 | 4 | 0.36631 | 0.71348 | 0.39847 | 0.47671 | no row |
| ss_bcs | 0 | 4 | 0.32754 | 0.65535 | 0.36184 | 0.43082 | no row |
| ff_wcs | 0.48828 | 3 | 0.46594 | 0.73538 | 0.43778 | 0.51875 | no row |
