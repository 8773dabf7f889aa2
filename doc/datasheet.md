# lulsar datasheet

lulsar is a 10-bit, 100 kS/s fully differential successive-approximation ADC hard macro in IHP SG13G2, built from sg13_lv devices. It is meant for low-rate sensor inputs such as biopotential and optical pulse channels, where a few microwatts matter more than speed. You give it a 1.2 MHz clock, a 1.0 V reference and a differential input around 0.5 V, and it delivers one offset-binary code every 12 clock cycles with a one-cycle DRDY strobe.

Bootstrapped switches sample the inputs onto two binary-weighted arrays of 3 x 3 um MIM units (about 7.2 pF a side). Monotonic switching moves only the higher side's capacitor at each decision, so the comparator's common mode falls from 0.5 V towards 0 V during a conversion. The comparator is a PMOS-input latch with an NMOS pre-latch, which keeps its offset steady over that range, and a 6-bit trim bank that you set from the TRIM pins.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDD | 1.08 | 1.2 | 1.32 | V |
| Junction temperature | -10 | 27 | 70 | C |
| VREF (through at most 100 ohm) | | 1.0 | | V |
| Input common mode | | 0.5 | | V |
| Differential input, full scale | | ±1.0 | | V |
| Input source impedance | | 500 | | ohm |
| CLK frequency, 50% duty | | 1.2 | | MHz |
| Conversion rate | | 100 | | kS/s |

Every figure below was simulated at three corners: tt_1p20_27 (typical, 1.2 V, 27 C), ss_1p08_m10 (slow, 1.08 V, -10 C, passives wcs) and ff_1p32_70 (fast, 1.32 V, 70 C, passives bcs).

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V, ground |
| VREF | input | 1.0 V reference and the arrays' bottom-plate supply |
| VINP, VINN | analog input | each 0 to 1.0 V around a 0.5 V common mode |
| CLK | input | 1.2 MHz, 50% duty |
| RST_N | input | active-low reset, asynchronous assertion, synchronous release |
| TRIM[5:0] | input | comparator offset trim, two's complement, static |
| DOUT[9:0] | output | result, offset binary (0 is -FS, 1023 is +FS), valid while DRDY is high |
| DRDY | output | high for one clock cycle when a new result is on DOUT |

## Timing

A conversion takes 12 cycles, P0 to P11, counted on the rising edge of CLK.

| Phase | CLK high | CLK low |
|---|---|---|
| P0 | LSB registered, DOUT updated, DRDY high, bottom plates back to VREF, SAMPLE rises | track |
| P1 | track | track |
| P2 | SAMPLE falls (sampling instant) | MSB decision |
| P3 to P11 | previous decision registered, one capacitor of the higher side to ground | next decision |

The inputs track for two cycles (1.67 us), so your source must settle to 0.1 LSB within that time through the 500 ohm and the 7.2 pF array. The sampling instant is the rising CLK edge that starts P2. DOUT changes only at the edge where DRDY rises and holds until the next DRDY, 12 cycles later.

RST_N may be asserted at any time. In reset SAMPLE is low, the comparator is held, DOUT and DRDY are 0. The first conversion starts on the third rising CLK edge after RST_N rises, and its DRDY comes one whole conversion later. A reset asserted during a conversion abandons it without a DRDY.

## Offset trim

The comparator's offset is trimmed by TRIM[5:0], a two's-complement word of about 0.40 mV a step that covers about ±12.7 mV. A higher word raises the comparator's threshold. The word is found once per part, at 27 C and 1.2 V, and then held:

1. Short VINP and VINN together at 0.5 V.
2. Search the word MSB first, as a binary search over -32 to +31. At each trial word convert 63 times and take the majority of DOUT[9]. If the majority is 1, keep the trial bit.
3. Hold the resulting word on TRIM for the life of the part (a fuse read path will replace the pins in a later revision).

At the ends of the supply and temperature ranges the held residual grows with the part's untrimmed offset, so a part that needs a large word can lie outside the range of the 30 simulated parts in the results table.

The majority vote matters: with a single conversion a step, the comparator's noise can reverse a search step. `lulsar/trim.py` holds the search as it is simulated.

## Results

All figures come from one run of `.ci/run` on a clean clone (commit 7eb0508), except those of the long sine record, which come from `make sine-record` (`sine_record.md`). Ranges are over the 30 mismatch seeds where a row has them, and worst cases are over the three corners.

| Parameter | Conditions | tt_1p20_27 | ss_1p08_m10 | ff_1p32_70 | Limit | Source |
|---|---|---|---|---|---|---|
| Resolution | | 10 bits | | | | |
| Conversion rate | 1.2 MHz clock | 100 kS/s | | | | |
| SNDR, worst seed | 1.9 Vpp differential, 44.995 kHz, 4096 samples | 60.89 dB | 60.88 dB | 60.74 dB | 55 dB min | model |
| SNDR and SFDR, transistor converter | 1.9 Vpp, 45.3125 kHz, 64 coherent conversions, `make sine-record` | 61.42 dB, 68.68 dB | 61.68 dB, 69.65 dB | 61.14 dB, 69.78 dB | | extracted |
| DNL, worst seed | ramp, 72 hits a code | -0.24 to +0.18 LSB | -0.20 to +0.23 LSB | -0.21 to +0.20 LSB | ±0.8 LSB, no missing code | model |
| Missing codes | 30 seeds a corner | 0 | 0 | 0 | 0 | model |
| DC code error after best-fit offset and gain | 16 inputs over ±0.95 V, trim word 0 | -0.49 to +0.44 LSB | -0.45 to +0.44 LSB | -0.77 to +0.21 LSB | ±2 LSB | extracted |
| Gain error | best fit against 1.953 mV a code | 1.56% | 1.43% | 1.73% | | extracted |
| Full scale | best fit | ±0.985 V | ±0.986 V | ±0.983 V | | extracted |
| Model against transistors | 16 inputs, same netlists, no mismatch | -1 to 0 codes | | | ±1 LSB | model, extracted |
| Comparator offset before trim, sigma | 27 C, 1.2 V, 30 seeds | 1.79 mV | 1.73 mV | 1.86 mV | | extracted |
| Offset after trim, held over 1.08 to 1.32 V and -10 to 70 C | word found at 27 C, 1.2 V; range of the 30 simulated parts | -0.68 to +0.33 mV | -0.63 to +0.28 mV | -0.73 to +0.53 mV | ±1.5 mV | extracted |
| Trimmed offset change over common mode 0.5 to 0 V | corner's own supply and temperature | 0.125 mV | 0.125 mV | 0.125 mV | 1.0 mV (own) | extracted |
| Trim step, mean of 30 seeds | 27 C, 1.2 V, words -32 to +31 | 0.40 mV | 0.395 mV | 0.40 mV | | extracted |
| Trim step across the word's major carries | 0.5 V, corner's own supply and temperature | 0.35 to 0.45 mV | 0.31 to 0.44 mV | 0.37 to 0.48 mV | 0.05 mV min (own) | extracted |
| Residual after the 63-vote search with noise | 27 C, 1.2 V, 0.5 V | -0.35 to -0.05 mV | -0.64 to +0.15 mV | -0.55 to +0.15 mV | ±0.75 mV (own) | model |
| Comparator input noise, estimate from `.noise` | pair biased at its tail current | 0.13 to 0.18 mV rms | 0.13 to 0.16 mV rms | 0.16 to 0.22 mV rms | | schematic pair, extracted timing |
| Comparator decision time, ±0.6 mV | common mode 0.5 to 0 V | 57 to 112 ns | 77 to 130 ns | 52 to 114 ns | 200 ns | extracted |
| Pre-latch release after its decision | common mode 0.5 to 0 V | 11.7 time constants or more | 4.9 or more | 16.7 or more | 1.6 min (own) | extracted |
| Sampling SFDR | 1.9 Vpp, 45.3 kHz, read at the LSB decision | 102.4 dB | 101.4 dB | 73.9 dB | 66 dB min | schematic |
| Largest device voltage in the switches | the same run, supply ramp included | 1.31 V | 1.33 V | 1.38 V | 1.45 V (own) | schematic |
| Top-plate parasitic, switch and comparator | share of the array, the model's block runs | 0.48% | 0.44% | 0.53% | | schematic switch, extracted |
| Top-plate wiring of the drawn array | to BD and the substrate, `cdac_weights` | 91.4 fF (1.24%) | 91.4 fF (1.13%) | 91.4 fF (1.37%) | 3%, 4% at ff (own) | extracted |
| Bit weight error of the drawn array, worst bit | `cdac_weights` | +0.037 LSB | +0.034 LSB | +0.041 LSB | ±0.1 LSB (own) | extracted |
| Bit 8 bottom-plate step settled to 0.1 LSB | through 100 ohm, `driver_step` | 16.2 ns | 21.2 ns | 12.1 ns | 100 ns (own) | extracted |
| Analog power, VDD and VREF | 100 kS/s | 2.13 uW | 1.56 uW | 4.30 uW | | extracted |
| Logic power | routed, typical library, simulated activity | 3.75 uW | | | | flow |
| Total power | | 5.88 uW | | | 12 uW | |
| Logic slack, setup and hold | slow and fast corners, 5% derate | 9.65 ns and 0.138 ns | | | 0 ns min | flow |

The sources are: **extracted**, the comparator, the capacitor arrays and the drivers extracted from their layouts, with the switches and the boundary cells as schematics; **schematic**, all blocks as schematics; **model**, the real-number model `model/lulsar_model.sv` with its parameters from block runs of the same netlists at the same corner. A model sample with mismatch is a draw from the kit's mismatch distributions, not the transistor converter's part of the same seed number: ngspice draws each device's mismatch in the order in which a deck expands its devices, so the block decks and the converter deck give different parts for one seed, and no figure here pairs them as one part. The model's comparator noise is an estimate from `.noise`, because ngspice has no periodic noise analysis and its devices are silent in transient. The model holds no sampling distortion or hold droop, which `switch_sfdr` bounds on transistors.

## Curves

The curves were plotted by `scripts/plot_datasheet.py` (`make datasheet`) from the same CI run as the results table.

The output spectrum of the model at the run and seed with the least SNDR:

![Output spectrum](datasheet_spectrum.png)

The DNL of the model at the run and seed with the largest DNL (72 hits a code, so about ±0.1 LSB of it is counting noise):

![DNL](datasheet_dnl.png)

The comparator's trimmed offset against common mode, 30 mismatch seeds at each corner's own supply and temperature, with the word found at 27 C and 1.2 V (extracted comparator, `comp_trim`):

![Offset against common mode](datasheet_offset_cm.png)

The drawn comparator (41.1 x 37.6 um), capacitor array (88.9 x 158.1 um) and drivers (113.5 x 10.9 um):

![Comparator layout](comparator_layout.png)

![Capacitor array layout](cdac_layout.png)

![Driver layout](dac_driver_layout.png)

`make model-records` runs longer model records (linearity with 1024 hits a code, a 65536-sample spectrum, sweeps of input frequency and amplitude) on the parameters of the seed with the least SNDR, and writes them to `model_records.md`.

## Area

The comparator, the capacitor arrays and the bottom-plate drivers are drawn, and their areas are those that their sign-off configurations report (`area_um2` of each cell, the bounding box). The switches and the top cell are not drawn yet, so the macro's area is an estimate.

| Part | Size | Area | Basis |
|---|---|---|---|
| Capacitor array, one side | 88.9 x 158.1 um | 0.0141 mm2 | drawn, `lulsar_cdac`, 512 units on a 16 x 32 grid at a 4.44 um pitch in a ring of 100 dummy units |
| Bottom-plate drivers, one side | 113.5 x 10.9 um | 0.0012 mm2 | drawn, `lulsar_dac_driver` |
| Comparator | 41.1 x 37.6 um | 0.0015 mm2 | drawn, `lulsar_comparator` |
| SAR logic | | 0.0072 mm2 | the flow's 3382 um2 of cells at its 47% placement density |
| Switches | | about 0.001 mm2 | about 350 um2 of MIM in each switch and about 30 small devices each, not drawn |
| Blocks together | | 0.040 mm2 | both arrays and both drivers, the comparator, the logic and the switches |
| Macro, estimate | 200 x 227 um | about 0.045 mm2 | the arrays side by side, each side's drivers turned along its array's long edge, the comparator and switches in a 38 um row below and the logic as a 31 um strip, before guard rings |

The macro's estimate stays within the plan's 0.05 mm2 with a 5 um ring round it (about 0.050 mm2), with no margin left, so the logic must be shaped as a strip or placed in the comparator's row. The arrays are 1:2 rather than square because 512 units fill a 16 x 32 grid with no spare site, and the drivers are drawn for a 113 um edge, so the top cell will turn them along the arrays' long edge.

## Integration notes

- Drive VINP and VINN through at most 500 ohm each. The sampled charge of the 7.2 pF arrays returns to your source at every SAMPLE edge.
- VREF supplies the arrays' bottom plates. Its current is drawn in steps during each conversion and must settle within 100 ns through your reference's source impedance (100 ohm was simulated).
- TRIM must be static during conversions. Each TRIM pin drives one minimum inverter inside the comparator.
- The full scale is ±VREF/(1+p), where p is the capacitance on each top plate that never switches, as a share of the switched array: the dummy unit with its 76 fF of wiring to BD, the 15 fF of wiring to the substrate, and the switch and comparator, about 1.7% in all. This is the gain error in the results table.
- If you simulate the transistor netlists in ngspice, keep the transient step at 2 ns or less from the comparator clock's fall until about 150 ns after it, set `option abstol=1e-11` (10 pA), and for a deck with XSPICE devices `set xtrtol=2`. The kit's PSP model has no voltage limiting, and a step that spans a latch's whole regeneration can send Newton to voltages where it returns NaN, after which ngspice stops with "timestep too small". Elsewhere in the cycle the project's DC decks allow 10 ns, and they hold the 2 ns in the decisions with the step pacer of `benches/step_pacer.sp`, which you can copy into your own deck beside the macro. These settings held in every DC run of the project. For a moving input, limit the step to 0.5 ns over the whole run. With 2 ns a 66-conversion sine at tt_1p20_27 stopped after 21 conversions, and with 0.5 ns it completed all 66 (`doc/failures/moving-input-timestep.md`, `doc/sine_record.md`).
