# A moving input that stopped the converter's transient

## What was seen

The transistor converter driven by a near-full-scale sine at ss_1p08_m10 stopped with "timestep too small" about 30 ns after a COMPCLK fall in its second conversion, while the same netlist converted the 16 DC steps of `adc_dc`. `benches/adc_sine.sp` converts six samples of a 1.9 Vpp, 45 kHz sine at 0.5 V common mode through 500 ohm. Run at ss_1p08_m10 with eight phases of the sine and the default 10 ns step, it stopped at one phase (270 degrees) at 22.943 us, 26 ns after the COMPCLK fall of the second decision of conversion 2, with a sample of -0.94 V.

## Cause

At that instant the comparator is regenerating (TOPP 0.031 V, TOPN 0.472 V, XP 0.605 V, XN 0.6 mV, LN rising through 0.35 V) with its pre-latch still enabled. No digital event falls in that window, no node floats, and ngspice reports the cause as unrecorded, so the Newton iterations of the kit's PSP devices did not converge on a step that the solver had grown too long for a regenerating latch. The stop depends on the sequence of steps, not on the sine itself: the same deck passes with a maximum step of 9 ns or 2 ns, and with the first-cut comparator. The moving input only changes where the steps fall.

## Fix

The converter decks now limit the step to 2 ns (`.tran 10n {tend} 0 2n uic`), which costs about 35% more CPU in `adc_sine`. With it all eight phases at ss_1p08_m10 complete both conversions, and the six-sample deck completes every conversion at tt_1p20_27, ss_1p08_m10 and ff_1p32_70. `comp_speed` keeps its step at 1 ns for a similar reason: with 20 ns steps the solver flipped the idle SR latch at ss some 25 ns before the real decision. The moving-input run is kept among the crossings (`make crossings`, `doc/crossings.md`).
