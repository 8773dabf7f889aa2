# The model's offset measured at the wrong word

## What was seen

The `model` bench finds the trim word on the transistors with the production search, then measures the comparator's offset at that word, 27 C, 1.2 V and 0.5 V common mode, for the model's `offset_trim_mv`. The search leaves the bench set to its last trial word. When that trial is rejected (the word must be lower), the found word is one step below it, and the offset was measured one trim step away from the held word. It happened in 5 of 9 runs at the three corners with seeds 1 to 3.

The error moved every model figure that starts from the held word: the offset table at the trim conditions, the residual of the model's own 63-vote search (`model_trim_noise`), and at tt_1p20_27, where the 0.5 V point of the table is that same offset, the DNL, SNDR and SFDR.

## Fix

The bench sets the found word before it measures the offset (`benches/model.py`), and `tests/test_model_bench.py` holds a search whose last trial is rejected. `comp_trim` and `trim_pins` were not affected, since they set the word explicitly before every measurement.

## Runs

`signoff sim signoff/lulsar.toml model --samples 30 -j 4` at the three corners with the fix, and the CI run on a clean clone of commit 7eb0508: `model_trim_noise` -0.35 to -0.05 mV at tt_1p20_27 (unchanged), -0.64 to +0.15 mV at ss_1p08_m10 (-0.64 to +0.55 before) and -0.55 to +0.15 mV at ff_1p32_70 (-0.55 to +0.45 before), against ±0.75 mV; `dnl` at tt_1p20_27 -0.24 to +0.18 LSB (-0.34 to +0.31 before).
