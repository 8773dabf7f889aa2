# A moving input that stopped the converter's transient

## What was seen

The transistor converter driven by a near-full-scale sine stopped with "timestep too small ... cause unrecorded" during a comparator decision at ss_1p08_m10, while the same netlist converted the 16 DC steps of `adc_dc`. Every stop fell 26 to 38 ns after a COMPCLK fall, in the first or second decision of a conversion with a negative sample, so that XP rose. Where the nodes were saved, the latch nodes LN and LP were rising together through 0.2 to 0.35 V. The last steps accepted before each stop were at the maximum step.

| Step limit and truncation tolerance | Sine | Stop |
|---|---|---|
| 10 ns (the default), trtol 1 | 45 kHz from 270 degrees, 6 conversions | 22.94 us, conversion 2 |
| 2 ns, `xtrtol` 2 (the settings of `adc_dc`) | coherent, 66 conversions, phase not recorded | 62.95 us, conversion 6 |
| 2 ns, `xtrtol` 2 | the record's sine (`records/lulsar_sine.toml`) | 42.12 us, conversion 4 |
| 2 ns, trtol 1 | the record's sine | 222.12 us, conversion 22 |
| 0.5 ns, `xtrtol` 2 | the record's sine, 16 conversions | none |

A trtol of 1 is what ngspice forces on every deck with XSPICE devices unless `xtrtol` is set. All these runs had the comparator that released its pre-latch 40 to 60 ns after the clock fall (XPD1 6 um long, before `doc/failures/comparator-prelatch-release.md`).

## Cause

With `set ngdebug` in the deck that stopped at 42.12 us, ngspice reports "non-convergence, node vdd is nan" on the failing step, so the Newton iterate itself had turned into NaN. The run was resumed three timepoints before the stop with `stop after` and `resume`, and it stopped at the same instant again. Raising gmin to 1e-10 or loosening reltol to 1e-3 at the resume did not help. Loosening abstol to 1e-9, which changes the truncation error and so the steps, passed it.

The sequence is as follows:

1. Until the latch's NMOS pair (XM5, XM6) turns on, LN and LP rise together by a few tens of millivolts a nanosecond, so the truncation error lets the step grow to its limit.
2. The step that carries LN past the NMOS threshold spans the whole regeneration, whose time constant is tens of picoseconds. Newton's linearisation of such a step fails and its iterates can run far outside the supplies.
3. The kit's PSP model (`psp103.osdi`) has no voltage limiting and returns NaN at such voltages. A single `sg13_lv_nmos` with its gate forced to 10 kV fails even an operating point in which every terminal sits on a source, and at 1 kV it still evaluates.
4. ngspice then retries with an eighth of the step, but the compiled devices evaluate at the last iterate, not at the last accepted timepoint. Every retry starts from NaN and fails, down to the minimum step of 2.5e-21 s. NaN fails no tolerance comparison, so no node is named as the cause.

The input, the step limit and the tolerance only decide which step lands on a latch turn-on. The bridges' outputs, SAMPLE and the bootstrap's boosted nodes are quiet at these instants. The one floating node found is the bootstrap's series node MID, which sits at down to -0.18 V in hold and does not move during the decisions.

## Fix

The cause lies in the simulator: a compiled model with no voltage limiting and a retry that restarts from the failed iterate. No deck setting removes it. A 1 Tohm shunt on every node (`option rshunt=1e12` or `1e13`) let a 10 ns step pass the stop at 37.13 us below, but `adc_dc` at ss_1p08_m10 with the same shunt and step stopped at 15.49 us, 67 ns after a clock fall, and the shunt pulls the comparator's floating tail node in reset from 0.49 V to 0.25 V at ss_1p08_m10. An iteration limit of 4 or 30 (`itl4`) and a third integration order stopped at the same instant as the deck without them. Every setting so far only decides which step lands on a latch turn-on.

What holds is a short step wherever a latch can turn on. Every stop seen fell within 70 ns of a comparator clock fall, and the main latch follows the pre-latch's release 85 to 115 ns after the fall. The DC decks (`adc_dc`, `trim_pins`, `model_agreement`) therefore hold the step at 2 ns or less from 2 to 152 ns after each clock fall and allow 10 ns elsewhere, with `xtrtol` 2 and an absolute current tolerance of 10 pA. ngspice cannot change a transient's step limit as it runs, and a PWL source with corners every nanosecond restarts the step at a tenth of the gap after each corner, so the decks place `benches/step_pacer.sp` beside the converter: two sources in quadrature on two of the kit's wire loads, enabled by a pulse in that window, whose truncation error keeps the step under 2 ns there. Nothing connects the pacer to the converter. The 2 ns step held in every DC run made with it, and the pacer costs about a tenth less CPU than a 2 ns limit over the whole run (`adc_dc` in 767 CPU-s at tt_1p20_27 against 850 s for the 2 ns limit, both run beside the same load), with the same codes at tt_1p20_27, the same figures at ff_1p32_70, and at ss_1p08_m10 a code error of -0.45 to +0.44 LSB against -0.41 to +0.49 LSB.

A moving input needs a shorter step in the decisions. The 66-conversion record of `make sine-record` completed all 66 conversions at ss_1p08_m10 and ff_1p32_70 with the 2 ns limit over the whole run, but stopped at tt_1p20_27 at 224.61 us after 21 conversions, and a 0.5 ns step (`tmax = 0.5e-9` in the record's corner parameters) completed all 66 there (61.42 dB SNDR, 68.68 dB SFDR, 7400 CPU-seconds). The datasheet's integration notes give both settings.

## Runs

At ss_1p08_m10 on the extracted comparator with the 6 um release stage, unless stated:

- `signoff sim records/lulsar_sine.toml adc_sine --corner ss_1p08_m10 -j 1` with the 2 ns step and trtol 1: stopped at 222.12 us after 21 conversions, 1320 CPU-seconds.
- The same deck with `set xtrtol=2`, run directly with ngspice: stopped at 42.12 us after 3 conversions, 196 CPU-seconds. Its resumed copies with `set ngdebug`, gmin, reltol and abstol changed gave the results above.
- The same deck with the 0.5 ns step: 16 of 16 conversions, 1618 CPU-seconds.
- One `sg13_lv_nmos` at ss, -10 C, with its gate or drain forced to 1 kV, 10 kV and 1e10 V in an operating point.
- `signoff sim signoff/lulsar.toml adc_dc --corner ff_1p32_70` on the drawn arrays, drivers and comparator, on a copy of the project: with `option abstol=1e-11` added, 16 of 16 conversions in 14.6 minutes; with `xtrtol` left at 1 and no tolerance change, 16 of 16 conversions in 16.7 minutes, the same codes.
- The 42.12 us deck above with `option abstol=1e-11` from the start, run directly with ngspice: 5 of 5 conversions.

At tt_1p20_27 on the drawn arrays, drivers and comparator with the 10 pA tolerance and `xtrtol` 2:

- The record's sine for 3 conversions, run directly with ngspice, with a 10 ns step: stopped at 37.13 us, 42 ns after a comparator clock fall. With `option itl4=4`, `itl4=30` or `maxord=3` added: the same stop. With `option rshunt=1e12` or `1e13`: 8 of 8 conversions. At ss_1p08_m10 and ff_1p32_70 with the 10 ns step and no shunt: 8 of 8 conversions.
- `adc_dc` with a 10 ns step and `option rshunt=1e12`: stopped at 15.49 us at ss_1p08_m10; 16 of 16 conversions at tt_1p20_27 and ff_1p32_70.
- `adc_dc` with the pacer and a 10 ns step elsewhere: 16 of 16 conversions at all three corners.
- One conversion of the record's sine with the pacer tuned to 0.5 ns in the window: about a fifth more CPU than the 2 ns limit over the whole run, so the record keeps a plain step limit.
- `signoff sim records/lulsar_sine.toml adc_sine --corner tt_1p20_27 -j 1` with the 0.5 ns step: 66 of 66 conversions, 7400 CPU-seconds (`doc/sine_record.md`).
