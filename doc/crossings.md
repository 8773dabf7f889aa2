# Crossings of the supply and temperature ranges

The three sign-off corners pair slow transistors with the low supply and the cold end, and fast transistors with the high supply and the hot end. Before those corners count as closed, each block's shortest bench is run once at the other combinations that the ranges (1.08 to 1.32 V, -10 to 70 C) allow, at the skewed transistor corners for the comparator, and with the passives set against the transistors. These runs are not part of CI. They are configured in `crossings/lulsar_crossings.toml` (kind models, its own corners, no locked file included) and run by `make crossings`.

Every run is one nominal sample, without mismatch, at seed 1. The comparator is simulated from its drawn cell (`build/layout/lulsar_comparator.gds`, extracted by signoff as in `signoff/lulsar.toml`), and the switch, the arrays and the drivers from their schematics. The figures below come from the drawn comparator of commit 69f7925 (5 um tail, 0.5 um trim units) and the benches of commit 61927c0. Commit 873b858 later limited the step of `adc_dc` to 2 ns and set its `xtrtol`, so the `adc_dc` figures here come from the deck before that change, which converted all 16 inputs at every crossing.

## Running

    make crossings

This runs one `signoff sim` per bench on at most two cores, cheapest first, and goes on past a bench that misses a limit. Each bench writes `build/crossings/BENCH/spec/table.md` and `values.csv`, and every run keeps its deck and log under `build/crossings/BENCH/spec/BENCH/CORNER/`. One bench is rerun alone as

    signoff sim crossings/lulsar_crossings.toml comp_speed -j 2 --out build/crossings/comp_speed

## Corners

| Corner | MOS | VDD | Temperature | res, cap | hbt | Benches |
|---|---|---|---|---|---|---|
| `ss_1p08_70` | ss | 1.08 V | 70 C | wcs | wcs | all |
| `ff_1p08_70` | ff | 1.08 V | 70 C | bcs | bcs | all |
| `ff_1p32_m10` | ff | 1.32 V | -10 C | bcs | bcs | all |
| `sf_1p20_27` | sf | 1.2 V | 27 C | typ | typ | `comp_speed`, `comp_trim`, `adc_sine` |
| `fs_1p20_27` | fs | 1.2 V | 27 C | typ | typ | `comp_speed`, `comp_trim`, `adc_sine` |
| `ss_1p08_m10_passive_bcs` | ss | 1.08 V | -10 C | bcs | wcs | all |
| `ff_1p32_70_passive_wcs` | ff | 1.32 V | 70 C | wcs | bcs | all |
| `tt_1p20_27`, `ss_1p08_m10`, `ff_1p32_70` | as the locked sign-off corners | | | | | `adc_sine` |

The skewed corners are run at 1.2 V and 27 C. The comparator's speed and offset depend on the balance of its PMOS pair and NMOS latch, which sf and fs upset at any supply, while the supply and temperature extremes are already crossed with ss and ff. VREF is 1.0 V at every corner.

## Results

Each bench prints several values at a crossing. The tables give the worst against the limit, or the range where the figure has a limit on both sides.

### Comparator decision time

    signoff sim crossings/lulsar_crossings.toml comp_speed -j 2 --out build/crossings/comp_speed

`t_resolve_ns` is the time to resolve ±0.6 mV about the threshold at common modes 0.5, 0.4, 0.3, 0.2, 0.1 and 0 V. The worst of the twelve decisions is given.

| Figure | Crossing | Value | Limit | Result |
|---|---|---|---|---|
| t_resolve_ns | ss_1p08_70 | 116.5 (at 0.5 V) | ≤ 200 ns | pass |
| t_resolve_ns | ff_1p08_70 | 92.6 (at 0 V) | ≤ 200 ns | pass |
| t_resolve_ns | ff_1p32_m10 | 57.0 | ≤ 200 ns | pass |
| t_resolve_ns | sf_1p20_27 | 78.0 | ≤ 200 ns | pass |
| t_resolve_ns | fs_1p20_27 | 75.2 | ≤ 200 ns | pass |
| t_resolve_ns | ss_1p08_m10_passive_bcs | 108.9 (at 0.5 V) | ≤ 200 ns | pass |
| t_resolve_ns | ff_1p32_70_passive_wcs | 76.1 | ≤ 200 ns | pass |

The slowest crossing is ss_1p08_70, where the drawn cell needs 116.5 ns at 0.5 V and 114.9 ns at 0 V common mode, and 86 to 100 ns in between.

### Comparator offset and trim

    signoff sim crossings/lulsar_crossings.toml comp_trim -j 1 --out build/crossings/comp_trim

The word is found at 27 C and 1.2 V and held at 1.08, 1.2 and 1.32 V and -10, 27 and 70 C, so the nine residuals of two crossings with the same transistor corner differ only through the passives. The common-mode offsets are taken at the crossing's own supply and temperature. With no mismatch the word is 0 at every crossing, and the offset is the drawn cell's systematic -0.225 mV.

| Figure | Crossing | Value | Limit | Result |
|---|---|---|---|---|
| residual_offset_mv | ss_1p08_70 | -0.275 to -0.125 | ±1.5 mV | pass |
| residual_offset_mv | ff_1p08_70 | -0.275 to -0.175 | ±1.5 mV | pass |
| residual_offset_mv | ff_1p32_m10 | -0.275 to -0.175 | ±1.5 mV | pass |
| residual_offset_mv | sf_1p20_27 | -0.275 to -0.175 | ±1.5 mV | pass |
| residual_offset_mv | fs_1p20_27 | -0.275 to -0.175 | ±1.5 mV | pass |
| residual_offset_mv | ss_1p08_m10_passive_bcs | -0.275 to -0.125 | ±1.5 mV | pass |
| residual_offset_mv | ff_1p32_70_passive_wcs | -0.275 to -0.175 | ±1.5 mV | pass |
| offset_cm_shift_mv | ss_1p08_70 | 0.025 | ≤ 1.0 mV | pass |
| offset_cm_shift_mv | ff_1p08_70 | 0.025 | ≤ 1.0 mV | pass |
| offset_cm_shift_mv | ff_1p32_m10 | 0.025 | ≤ 1.0 mV | pass |
| offset_cm_shift_mv | sf_1p20_27 | 0.05 | ≤ 1.0 mV | pass |
| offset_cm_shift_mv | fs_1p20_27 | 0.05 | ≤ 1.0 mV | pass |
| offset_cm_shift_mv | ss_1p08_m10_passive_bcs | 0.05 | ≤ 1.0 mV | pass |
| offset_cm_shift_mv | ff_1p32_70_passive_wcs | 0.025 | ≤ 1.0 mV | pass |

The figures that are recorded and not judged:

| Crossing | raw_offset_mv | trim_word | trimmed_offset_cm_mv | trim_step_mv | trim_weight_cm_change_pct |
|---|---|---|---|---|---|
| ss_1p08_70 | -0.225 | 0 | -0.25 to -0.225 | 0.396 | 2.13 |
| ff_1p08_70 | -0.225 | 0 | -0.275 to -0.25 | 0.403 | 3.08 |
| ff_1p32_m10 | -0.225 | 0 | -0.25 to -0.225 | 0.403 | 3.08 |
| sf_1p20_27 | -0.225 | 0 | -0.25 to -0.2 | 0.416 | 2.27 |
| fs_1p20_27 | -0.225 | 0 | -0.275 to -0.225 | 0.386 | 2.70 |
| ss_1p08_m10_passive_bcs | -0.225 | 0 | -0.2 to -0.15 | 0.396 | 2.13 |
| ff_1p32_70_passive_wcs | -0.225 | 0 | -0.3 to -0.275 | 0.403 | 3.08 |

### Sampling switch

    signoff sim crossings/lulsar_crossings.toml switch_sfdr -j 2 --out build/crossings/switch_sfdr

| Figure | Crossing | Value | Limit | Result |
|---|---|---|---|---|
| sfdr_db | ss_1p08_70 | 102.5 | ≥ 66 dB | pass |
| sfdr_db | ff_1p08_70 | 73.7 | ≥ 66 dB | pass |
| sfdr_db | ff_1p32_m10 | 99.8 | ≥ 66 dB | pass |
| sfdr_db | ss_1p08_m10_passive_bcs | 102.5 | ≥ 66 dB | pass |
| sfdr_db | ff_1p32_70_passive_wcs | 75.2 | ≥ 66 dB | pass |

Each sample is read at the LSB decision, so the hold droop counts. The two fast and hot crossings read 25 to 29 dB below the others and keep 7.7 and 9.2 dB of margin. Both are where the switch leaks most while it holds (`doc/failures/bootstrap-hold-leakage.md`). The highest device voltage in the switch is 1.38 V, at ff_1p32_m10.

### Whole converter, DC inputs

    signoff sim crossings/lulsar_crossings.toml adc_dc -j 2 --out build/crossings/adc_dc

| Figure | Crossing | Value | Limit | Result |
|---|---|---|---|---|
| code_error_lsb | ss_1p08_70 | -0.441 to +0.485 | ±2 LSB | pass |
| code_error_lsb | ff_1p08_70 | -0.543 to +0.512 | ±2 LSB | pass |
| code_error_lsb | ff_1p32_m10 | -0.368 to +0.331 | ±2 LSB | pass |
| code_error_lsb | ss_1p08_m10_passive_bcs | -0.368 to +0.331 | ±2 LSB | pass |
| code_error_lsb | ff_1p32_70_passive_wcs | -0.522 to +0.529 | ±2 LSB | pass |

Every crossing completed all 16 conversions. The figures that are recorded and not judged:

| Crossing | gain_error_pct | full_scale_v | power_uw |
|---|---|---|---|
| ss_1p08_70 | 0.70 | 0.9930 | 1.01 |
| ff_1p08_70 | 0.77 | 0.9924 | 1.56 |
| ff_1p32_m10 | 0.74 | 0.9927 | 2.00 |
| ss_1p08_m10_passive_bcs | 0.74 | 0.9927 | 0.85 |
| ff_1p32_70_passive_wcs | 0.71 | 0.9929 | 2.92 |

### Whole converter, moving input

    signoff sim crossings/lulsar_crossings.toml adc_sine -j 2 --out build/crossings/adc_sine

`adc_sine` converts six samples of the 1.9 Vpp sine at 45.3125 kHz from power-up and counts the conversions that end with a DRDY pulse. It runs at every crossing and at the three sign-off corners.

| Figure | Crossing | Value | Limit | Result |
|---|---|---|---|---|
| completed_conversions | ss_1p08_70 | 6 | 6 | pass |
| completed_conversions | ff_1p08_70 | 6 | 6 | pass |
| completed_conversions | ff_1p32_m10 | 6 | 6 | pass |
| completed_conversions | sf_1p20_27 | 6 | 6 | pass |
| completed_conversions | fs_1p20_27 | 6 | 6 | pass |
| completed_conversions | ss_1p08_m10_passive_bcs | 6 | 6 | pass |
| completed_conversions | ff_1p32_70_passive_wcs | 6 | 6 | pass |
| completed_conversions | tt_1p20_27 | 6 | 6 | pass |
| completed_conversions | ss_1p08_m10 | 6 | 6 | pass |
| completed_conversions | ff_1p32_70 | 6 | 6 | pass |

The bench prints each code and the ideal code of its sampled input, and judges neither. Their difference, with no fit of offset or gain, is recorded below in LSB. At every corner the six codes lie within one code of those at tt_1p20_27. The larger differences fall at the largest inputs and follow the gain error that `adc_dc` fits out (0.70 to 0.77%, about 3.5 LSB at 0.94 V).

| Corner | +0.938 V | -0.938 V | +0.846 V | -0.672 V | +0.431 V | -0.149 V |
|---|---|---|---|---|---|---|
| tt_1p20_27 | 996 (+4.1) | 28 (-3.1) | 948 (+3.1) | 166 (-1.6) | 733 (+0.7) | 436 (+0.6) |
| ss_1p08_m10 | 995 (+3.1) | 28 (-3.1) | 947 (+2.1) | 166 (-1.6) | 733 (+0.7) | 436 (+0.6) |
| ff_1p32_70 | 996 (+4.1) | 28 (-3.1) | 948 (+3.1) | 166 (-1.6) | 734 (+1.7) | 435 (-0.4) |
| ss_1p08_70 | 996 (+4.1) | 28 (-3.1) | 948 (+3.1) | 166 (-1.6) | 733 (+0.7) | 436 (+0.6) |
| ff_1p08_70 | 996 (+4.1) | 28 (-3.1) | 948 (+3.1) | 166 (-1.6) | 734 (+1.7) | 436 (+0.6) |
| ff_1p32_m10 | 996 (+4.1) | 28 (-3.1) | 948 (+3.1) | 166 (-1.6) | 734 (+1.7) | 436 (+0.6) |
| sf_1p20_27 | 996 (+4.1) | 28 (-3.1) | 948 (+3.1) | 166 (-1.6) | 733 (+0.7) | 436 (+0.6) |
| fs_1p20_27 | 996 (+4.1) | 28 (-3.1) | 948 (+3.1) | 166 (-1.6) | 733 (+0.7) | 436 (+0.6) |
| ss_1p08_m10_passive_bcs | 996 (+4.1) | 28 (-3.1) | 948 (+3.1) | 166 (-1.6) | 733 (+0.7) | 436 (+0.6) |
| ff_1p32_70_passive_wcs | 995 (+3.1) | 28 (-3.1) | 948 (+3.1) | 166 (-1.6) | 733 (+0.7) | 436 (+0.6) |

## Failures

Every row is met at every crossing. One earlier run of `comp_speed` on the same drawn comparator failed at ss_1p08_70 (1e6 ns at 0.5, 0.4 and 0 V common mode) and at ss_1p08_m10_passive_bcs (1e6 ns at 0.5 V). Its deck then read each decision of the threshold search 115 ns after the clock fell, shorter than the drawn cell needs near its threshold at those crossings, so the search stopped with "no clean decision". Commit 61927c0 moved that read to 300 ns, and the results above come from that deck.

## CPU time

| Bench | Runs | CPU time |
|---|---|---|
| `comp_speed` | 7 | 8.4 min |
| `comp_trim` | 7 | 7.2 min |
| `switch_sfdr` | 5 | 5.4 min |
| `adc_sine` | 10 | 68 min |
| `adc_dc` | 5 | 69 min |

With two cores `make crossings` takes about 1.5 hours of wall time, most of it in `adc_sine` and `adc_dc`.
