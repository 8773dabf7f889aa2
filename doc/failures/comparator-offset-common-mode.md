# Trimmed offset that moved with common mode

## What was missed

The trim word is found at 0.5 V common mode, where the MSB is decided, but bits 6 to 0 are decided near 0 V. With the first-cut comparator the trimmed offset of a mismatched part moved between 0.5 V and 0 V by up to 2.7 mV at tt_1p20_27, 3.2 mV at ss_1p08_m10 and 2.1 mV at ff_1p32_70 over 30 samples, mostly between 0.1 and 0 V, and as much on parts trimmed by a word of 1. The mid-scale code takes the whole change, so 3.2 mV (1.6 LSB) is a missing code against DNL ±0.8 LSB. The row `offset_cm_shift` (largest minus smallest trimmed offset over 0.5, 0.25, 0.125, 0.0625 and 0 V, at most 1.0 mV, budget 0.5 mV) guards it.

## Cause

At 0 V common mode the tail node settles one weak-inversion gate-source voltage above ground (0.445 V at typical, 0.49 V at ss_1p08_m10 and -10 C). The latch can only regenerate once the latch nodes reach the NMOS threshold, which needs XP and XN about one PMOS threshold higher, so they reach the tail node first. A single evaluation without mismatch (`mos_tt`, 27 C, +1 mV) shows XP - XN growing to -5.8 mV 10 ns after the clock falls and collapsing to -1.2 mV at 15 ns, with the pair's source-drain voltage down to 15 mV when the latch nodes start to move. The latch then waits for the tail switch to lift the tail node.

A 10 mV offset placed in series with the gate of one device, with everything else nominal, shows where the shift comes from (input-referred threshold at 0.5, 0.0625 and 0 V, tt):

| Device offset | 0.5 V | 0.0625 V | 0 V |
|---|---|---|---|
| input pair XM1 | -9.98 mV | -10.02 mV | -10.02 mV |
| latch PMOS XM3 | 0.77 mV | 1.92 mV | 3.33 mV |
| latch NMOS XM5 | -0.27 mV | -0.36 mV | -0.58 mV |
| latch buffer XPB1 | 0.02 mV | 0.02 mV | 0.02 mV |

The latch PMOS mismatch reaches the input with a gain of 13 at 0.5 V and only 3 at 0 V. The trim corrects the sum at 0.5 V, so a part is left with about a quarter of its latch PMOS offset at 0 V.

Changing the pair (W/L 34, 11 and 4, length 0.35 to 1 um) or the tail (6 and 12 um) moved the tail node at 0 V by at most 55 mV, and in every case the latch nodes started only once XP and XN had reached it.

## Attempts

Each attempt was measured with `comp_trim` (6 samples at tt_1p20_27, the same seeds as the first cut, whose shift was 0.3 to 1.8 mV) or with the 10 mV sensitivity above.

1. Latch devices with four times the area, XM3 to XM6 at 2 x 0.6 um. The shift grew to 0.15 to 2.85 mV (sigma 1.06 mV against 0.58 mV). A larger latch PMOS is slower to take over from the pair, so its sensitivity at 0 V grew faster than its mismatch fell (XM3 at 2 x 0.6 um: 1.8 mV at 0.5 V and more than 16 mV at 0 V for 10 mV).
2. A lower latch onset with wide latch PMOS (8 x 0.3 um and 16 x 0.2 um, W/L 27 and 80). The latch nodes then follow XP and XN from the start of the evaluation, but still cannot reach the NMOS threshold below the tail node. Without mismatch, +1 mV at 0 V common mode was decided the wrong way at tt and ss, so the design fails outright.
3. A second, strong tail switch turned on 2 to 12 ns after the clock falls by a starved inverter pair, to lift the tail node before the pair's gain collapses. The pair then leaves weak inversion and the latch PMOS mismatch reaches the input through even less gain (XM3 10 mV gives 5.5 to 12.5 mV at 0 V, against 3.3 mV).
4. A pre-latch: a cross-coupled NMOS pair XM7 and XM8 directly on XP and XN, on a footer that a delayed copy of the clock releases 40 to 44 ns after the clock falls. It regenerates when XP and XN are about 0.25 V above ground, with 0.17 V or more across the pair at 0 V common mode, so the decision is taken at the same gain at every common mode. While it holds, the losing side carries the tail current and keeps the tail node down, so the latch above can't finish. The release lets the tail node rise and the latch completes in the direction that the pre-latch set. The latch PMOS sensitivity fell to -0.08 mV for 10 mV at every common mode, and the pre-latch's own (-1.39 mV at tt, -0.95 mV at ss) stays within 0.03 mV over common mode. Six samples at tt and three each at ss_1p08_m10 and ff_1p32_70 gave shifts of 0.025 to 0.075 mV. This is the design that was drawn.

The pre-latch adds capacitance on XP and XN, which lowered the trim step from 0.39 to 0.305 mV on the schematic, below its budget of 0.35 to 0.5 mV, so the trim units were lengthened from 0.21 to 0.27 um. The drawn cell's wiring then halved the step again (0.21 mV on the extracted netlist) and slowed the integration until a decision at ss, 1.08 V and -10 C took more than 120 ns. The trim units were lengthened to 0.5 um and the tail switch shortened from 6 to 5 um (3 um took the trim weight's change over common mode to 5.3% at ff, against 4%). The decision time now includes the release of the pre-latch, so it exceeds its budget of 50 ns at every corner, within the limit of 200 ns.
