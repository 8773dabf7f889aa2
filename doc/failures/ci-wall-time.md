# CI over its 30-minute aim

CI aims at 30 minutes on 8 cores. With the model, the logic and the flow in, `.ci/run` on a clean clone took 52 minutes in its first whole run, counted as phases: about one minute of build and pytest, 42.5 minutes of the converter's spec runs and 9 minutes of faults. The run of commit ccb953f, which passed, took 56 minutes: 47 minutes of spec runs and 8.4 minutes of faults. The comparator's configuration runs beside them on one core.

## Cause

The spec runs hold about 210 core-minutes: 3 `adc_dc` runs of 17 minutes, 90 `comp_trim` runs of 65 s, 90 `model` runs of 30 s, one `model_agreement` run of 17 minutes, 2 `trim_pins` runs of 7.3 minutes, and a few minutes of `comp_speed`, `switch_sfdr`, the flow and the logic bench. Packed on eight cores that is 26 minutes. `signoff` starts the runs in the order of the rows, and the locked rows put `model_agreement` after `sndr`, so its one long run starts only once every `comp_trim` and `model` run has started, 26 minutes in, and ends the phase at 42.5 minutes.

The fault phase is bound by the reversed TRIM pins, whose two `trim_pins` runs take 7.3 minutes on their two cores, and by the DAC fault's 30 `model` runs on two cores.

## What was done

- The comparator's configuration moved to one core beside the converter's, which now takes all eight, so each of the four faults gets two cores.
- `comp_trim` measures the ends of the trim range to 0.2 mV instead of 0.05 mV (0.003 mV of step), which took 87 decisions a run instead of 95 at typical.

## Levers left

The transistor runs set the time: a comparator decision costs about 0.6 s in the extracted netlist, of which the 63 trim-bank fingers take a large share, and `adc_dc` and `model_agreement` each simulate 170 us of the whole converter. Merging the extracted trim fingers of each bit into one device, or a comparator threshold found by a ramp in one transient instead of a bisection, would cut `comp_trim` and `model`, which sit ahead of `model_agreement`.

## Time-out of adc_dc

The second whole run lost all three `adc_dc` runs to their 20-minute time-out: with the comparator's configuration and the flow's two threads beside the eight spec workers, a run that takes 17 minutes with a core of its own took more than 20. The rows of `adc_dc` then had no figure, and the spec phase took 50 minutes. `adc_dc` and `model_agreement` now have 40 minutes, which still stops a hung run.
