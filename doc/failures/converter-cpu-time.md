# Converter bench over its CPU budget

## What is missed

The plan gives `adc_dc` 6 CPU-minutes a run. With the extracted comparator it took 812 s at tt_1p20_27 before any change, measured with `/usr/bin/time` on the run's own `run.sp` while other runs shared the machine (two runs with the same step and iteration counts differed by 6%).

## Cause

At typical the run takes 98.2k accepted and 34.4k rejected timepoints and 444k Newton iterations, and loading the devices takes 721 s of the 812. The median step is 33 ps, and about 200 points fall within 5 ns of every clock edge. Only about 16k points sit at the 10 ns maximum step, so the quiet time between edges costs little. Of the roughly 400 transistors, 127 are in the extracted comparator and 63 of those are trim-bank capacitor fingers, each evaluated at every step.

## Attempts

All at tt_1p20_27, with the codes of every input compared against the first run.

| Change | CPU | Codes |
|---|---|---|
| none | 812 s | reference |
| `.option klu` | over 23 min, stopped unfinished | |
| maximum step 50 ns | 743 s | same |
| maximum step 50 ns and `itl4=30` | 785 s | same (the rejected steps come from the truncation error, not from Newton failures) |
| maximum step 50 ns and `xtrtol=2` | 667 s | same |
| `xtrtol=2` | 722 s | same |
| `xtrtol=7` | 537 s | the +0.95 V input reads 1001 instead of 1002 |
| bridge output edges of 400 ps (scratch copy of the top level) | 882 s | same |

Because the deck holds XSPICE devices, ngspice cuts trtol from 7 to 1 for the whole circuit, which only `set xtrtol` overrides. The deck sets it to 2. The 50 ns step left ss_1p08_m10 stopping with "timestep too small", and that corner, with ff_1p32_70, then needed the 2 ns step limit of `doc/failures/moving-input-timestep.md`, which costs about a third more.

## Status

Not met. Deck options cannot reach 6 minutes without changing codes. Fewer devices would, for example a trim bank drawn so that each bit extracts as one device, or fewer steps at the clock edges.
