# Comparator

`lulsar_comparator` is a dynamic latch with a PMOS input pair, a cross-coupled NMOS pre-latch on the pair's drains, a second latch above it and a NOR SR latch. The input common mode falls from 0.5 V towards 0 V during a conversion, which a PMOS pair tolerates. A long-channel PMOS tail switch limits the current, so the pair runs near weak inversion and its I/gm stays close to n·kT/q. No bias block is needed.

While CLK is high the comparator is in reset. The tail is off, NMOS switches hold the pair drains XP, XN and the latch nodes LP, LN at VSS, and the SR latch holds the last decision. When CLK falls, the tail turns on and XP and XN charge at rates set by the two input voltages. About 0.25 V above ground the pre-latch (XM7, XM8) starts to regenerate and pulls the slower drain back to ground. At 0 V common mode the tail node sits only about 0.45 V above ground (0.5 V at ss and -10 C), so the pair is still in saturation at that point, with 0.15 V or more across it, and the decision is taken at the same gain at every common mode. The pre-latch's footer is released 85 to 100 ns after the clock falls by a delayed copy of the clock, at least 4.9 regeneration time constants after the pre-latch has decided at every common mode and sign-off corner (`prelatch_release_margin`, `doc/failures/comparator-prelatch-release.md`). Until then the losing side carries the tail current and holds the tail node down. Once released, the tail node rises and the PMOS and NMOS latch (XM3 to XM6) completes in the direction that the pre-latch set. LP rises when v(INP) > v(INN), which sets OUTP high and OUTN low. Two minimum inverters buffer each latch node, so that the SR latch loads LP and LN alike whatever it holds. CLK enters through two inverters of the cell's own.

Without the pre-latch the latch could start only once XP and XN reached the tail node, after the pair's gain had collapsed, and the trimmed offset of a mismatched part moved by up to 3.2 mV between 0.5 V and 0 V common mode (`doc/failures/comparator-offset-common-mode.md`).

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V, ground |
| INP, INN | analog input | DAC top plates, 0 to 0.5 V common mode |
| CLK | input | high is reset, low is evaluate; one small inverter input |
| OUTP, OUTN | output | SR latch, OUTP high when v(INP) > v(INN) at the last evaluation, held through reset |
| T5 ... T0 | input | trim word, two's complement with T5 the sign bit, static; each pin drives one inverter input |

## Offset trim

The trim bank is made of sg13_lv PMOS capacitors with the gate on XP or XN. Each trim bit drives a minimum inverter on the comparator's own rails, and the inverter's output drives the drain and source of that bit's capacitors, so the charge of each evaluation never flows through the pins (`doc/failures/comparator-trim-pin-charge.md`). An inverter output at VDD inverts the channel, one at VSS leaves it depleted. Bits T4 to T0 deplete 16, 8, 4, 2 and 1 units on XP when set, and the sign bit T5 depletes 32 units on XN. Both nodes carry the same 32 units, so word 0 leaves them equally loaded, and the offset (the differential input at which the decision flips) moves by one step per count of the word.

| Word | T5..T0 | Effect |
|---|---|---|
| -32 | 100000 | offset moved down by 32 steps |
| -1 | 111111 | one step down |
| 0 | 000000 | no correction |
| +31 | 011111 | offset moved up by 31 steps |

A positive word raises the offset. The production search (`lulsar/trim.py`) shorts the inputs at 0.5 V and binary-searches the word MSB first, keeping each bit for which the majority of 63 decisions still reads OUTP high. It returns the highest word that still reads high, so a noiseless part is left within one step below zero. A search that ends at word -32 or +31 without closing the bracket raises an error, which is also how a swapped decision sign shows.

## Layout

The cell is drawn by `layout/draw_comparator.py` from the kit's PCells and measures 41.1 x 37.6 um. The input pair is a common-centroid quad of two halves a device with dummies at its ends. The latch, the pre-latch and the two trim banks are mirrored about the same axis. `make layout` writes `build/layout/lulsar_comparator.gds`, and `layout/plot_layout.py` draws the picture below.

![Comparator layout](comparator_layout.png)

The extracted wiring adds about 20 fF to XP and XN each and about 8 fF to LP and LN, against the 1.5 fF a node that the schematic once estimated. That capacitance halved the trim step, so the trim units were lengthened from 0.27 to 0.5 um, and slowed the integration, so the tail switch was shortened from 6 to 5 um.

## Testbenches

`benches/comp_speed.sp` loads each input with eight 24 x 24 um cap_cmim units, the same MIM area as one `lulsar_cdac`, and the 91.4 fF of top-plate parasitic that `cdac_weights` extracts from the drawn array. At each common mode from 0.5 V to 0 V it first finds the threshold at reltol 2e-5, starting from the last common mode's threshold and ending each search decision once SET or CLEAR has risen, then times a whole clock cycle 0.6 mV either side of it, and `lulsar/prelatch.py` reads the pre-latch's decision, regeneration time constant and release from the saved XP, XN and PRE_ENABLE. It runs in the converter's configuration and in the comparator's own, `signoff/lulsar_comparator.toml`, which also runs DRC, LVS and extraction. The kit's DRC deck that `signoff` runs checks the latch-up tie distance (LU.b) and the spaces beside wide lines (M1.e, M1.f, M2.e to M5.f, TM2.bR) with the other rules.

`benches/comp_trim.py` fills the plain deck `benches/comp_decision.sp` with its parameters (`lulsar/comparator_deck.py`), runs it in one ngspice session in pipe mode and makes each decision as a transient from the reset operating point, with the clock falling at 5 ns. The transient stops once SET or CLEAR has passed VDD/2 and the outputs have reached the rails, and a decision not made within 250 ns fails the run. The offset is bisected to 0.05 mV at reltol 2e-5, because the project's 1e-4 leaves up to 0.6 mV of numerical error at 0 V common mode. Each bisection probes first where the bench expects the threshold (from the found word, the measured step and the neighbouring points), so most offsets take two or three decisions, and the result is the same cell of the same bracket that a plain bisection finds. Each input is loaded as in `comp_speed`. The bench finds the word at 27 C and 1.2 V, holds it at 1.08, 1.2 and 1.32 V and -10, 27 and 70 C, then measures the trimmed offset at 0.5, 0.25, 0.125, 0.0625 and 0 V common mode at the corner's own supply and temperature (`offset_cm_shift_mv` is their largest minus their smallest), and the trim step between words -32 and +31 at 0.5 V and at 0 V. With `--carries` (bench `trim_carries`) it measures instead the offset step across each major carry of the word, -17 to -16, -16 to -15, -9 to -8, -8 to -7, -1 to 0, 7 to 8 and 15 to 16, at the corner's own supply and temperature, because the binary search assumes that every step raises the offset. The model's block runs fill the same deck for the integration time, and `signoff sim signoff/lulsar_comparator.toml comp_decision` runs it by itself for one decision.

`tests/test_trim.py` checks the search, the bisection and the session against synthetic comparators and recorded replies, and runs the bench's untrimmed-offset measurement twice at one seed.

## Notes for the converter

The comparator must see CLK high for reset and low for evaluation, 417 ns each. OUTP and OUTN are valid from 130 ns after the CLK fall at the worst sign-off corner (ss_1p08_m10, `signoff run signoff/lulsar_comparator.toml`) and from 167 ns at the slowest crossing (ss_1p08_70, `signoff sim crossings/lulsar_crossings.toml comp_speed --corner ss_1p08_70`), both for ±0.6 mV about the threshold, and stay valid until the next fall, so the logic may sample them on the next rising CLK edge. At power-up the SR latch holds no defined value until the first evaluation. While the latch has not resolved, the SR latch holds the previous decision, so a late decision repeats the last one. The trim pins are static CMOS inputs.
