# Comparator

`lulsar_comparator` is a dynamic latch with a PMOS input pair, followed by a NOR SR latch. The input common mode falls from 0.5 V towards 0 V during a conversion, which a PMOS pair tolerates. A long-channel PMOS tail switch limits the current to 1.3 to 2.3 uA over the corners, so the pair runs near weak inversion and its I/gm stays close to n·kT/q. No bias block is needed.

While CLK is high the comparator is in reset: the tail is off, NMOS switches hold the pair drains XP, XN and the latch nodes LP, LN at VSS, and the SR latch holds the last decision. When CLK falls, the tail turns on, XP and XN charge at rates set by the two input voltages, and the cross-coupled latch resolves. LP rises when v(INP) > v(INN), which sets OUTP high and OUTN low. Two minimum inverters buffer each latch node, so that the SR latch loads LP and LN alike whatever it holds. CLK enters through two inverters of the cell's own.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V, ground |
| INP, INN | analog input | DAC top plates, 0 to 0.5 V common mode |
| CLK | input | high is reset, low is evaluate; one small inverter input |
| OUTP, OUTN | output | SR latch, OUTP high when v(INP) > v(INN) at the last evaluation, held through reset |
| T5 ... T0 | input | trim word, two's complement with T5 the sign bit, static |

## Offset trim

The trim bank is made of sg13_lv PMOS capacitors with the gate on XN or XP and drain and source on a trim pin. A pin at VDD inverts the channel, a pin at VSS leaves it depleted. Bits T4 to T0 switch 16, 8, 4, 2 and 1 units on XN, and the sign bit T5 switches 32 units on XP. Both nodes carry the same six devices, so word 0 leaves them equally loaded, and the offset (the differential input at which the decision flips) moves by one step per count of the word.

| Word | T5..T0 | Effect |
|---|---|---|
| -32 | 100000 | offset moved down by 32 steps |
| -1 | 111111 | 32 units on XP, 31 on XN: one step down |
| 0 | 000000 | no correction |
| +31 | 011111 | offset moved up by 31 steps |

A positive word raises the offset. The production search (`lulsar/trim.py`) shorts the inputs at 0.5 V and binary-searches the word MSB first, keeping each bit for which the majority of 63 decisions still reads OUTP high. It returns the highest word that still reads high, so a noiseless part is left within one step below zero. Decisions with 0.35 mV rms of noise and a single vote miss that bound on some parts, which is why silicon votes. A search that ends at word -32 or +31 without closing the bracket raises an error, which is also how a swapped decision sign shows.

## Results

Figures are from the schematic with estimated wire loads, printed by `signoff sim signoff/lulsar.toml BENCH --corner CORNER`. Trim figures are at 27 C and 1.2 V at each process corner, except the residuals, which cover 1.08 to 1.32 V and -10 to 70 C.

| Figure | tt_1p20_27 | ss_1p08_m10 | ff_1p32_70 | Budget |
|---|---|---|---|---|
| Decision time for +-0.6 mV, 0.5 to 0 V common mode (ns) | 20.3 to 29.4 | 30.3 to 49.0 | 17.2 to 23.7 | 50 (limit 200) |
| Energy a decision (pJ) | 0.22 | 0.13 | 0.54 | 0.3 |
| Input capacitance in reset (fF) | 16.1 | 16.3 | 16.0 | |
| Trim step (mV) | 0.392 to 0.401 (30 samples) | 0.369 | 0.416 | 0.35 to 0.5 |
| Trim range, 32 steps (mV) | +-12.6 | +-11.8 | +-13.3 | +-10.5 |
| Residual offset, 9 supply and temperature points (mV) | -0.90 to +0.33 (30 samples) | -0.44 to -0.23 | -0.03 to +0.05 | +-1.0 (limit +-1.5) |
| Untrimmed offset sigma (mV) | 1.54 (30 samples) | | | 2.0 |

The ss and ff trim figures are from one run without mismatch. The energy is taken over whole 833 ns cycles, so it includes leakage. At ff_1p32_70 it is 0.54 pJ, over the budget, and the share of leakage in it has not been separated.

The trim weight grows as the common mode falls, because the pair leaves saturation earlier at 0 V. At ss, 1.08 V and -10 C the step is 0.290 mV at 0.5 V, 0.302 mV at 0.25 V and 0.330 mV at 0 V, 13.5% above its value at 0.5 V (6.3% either side of the mean). The offset of a mismatched part also moves with common mode. Over 0.5 to 0 V the trimmed offsets of the 30 samples at typical span -2.8 to +2.0 mV, and one sample at the ss corner moved by 2.7 mV, against a budget of 0.5 mV of change. The model takes this from the `trimmed_offset_cm_mv` figures.

## Testbenches

`benches/comp_speed.sp` drives each input from the top plate of a `lulsar_cdac` array through 500 ohm, with every bottom plate at VREF through 100 ohm, and clocks twelve cases at 1.2 MHz: +0.6 mV then -0.6 mV at each common mode from 0.5 V to 0 V, so that the outputs flip on every decision. It prints the time from the CLK fall at the pin to the rising output crossing VDD/2, or 1e6 ns for a wrong or missing decision, and the energy a decision and the input capacitance. The SR latch starts with OUTP low, and the deck checks that state before the first edge.

`benches/comp_trim.py` runs one ngspice session in pipe mode and makes each decision as a 120 ns transient from the reset operating point, with the clock falling at 5 ns and the outputs read at the end. This agrees within 0.03 mV with a clocked run that precedes each evaluation by a whole 417 ns reset. The offset is bisected to 0.05 mV. Each input is loaded by eight 24 x 24 um cap_cmim units and the array's 30 fF wiring estimate. That is the same MIM area as `lulsar_cdac`, which costs 40% more CPU and gives the same offsets (`--full-array`). The session runs at reltol 2e-5, because the project's 1e-4 leaves up to 0.6 mV of numerical error at 0 V common mode. A transient that stalls on "timestep too small" is retried once at half the tolerance. One run takes about 20 to 30 CPU-seconds.

`tests/test_trim.py` checks the search, the bisection and the session against synthetic comparators and recorded replies, and runs the bench's untrimmed-offset measurement twice at one seed.

## Notes for the converter

The comparator must see CLK high for reset and low for evaluation, 417 ns each. OUTP and OUTN are valid from about 50 ns after the CLK fall at the worst corner and stay valid until the next fall, so the logic may sample them on the next rising CLK edge. At power-up the SR latch holds no defined value until the first evaluation. The trim pins are static and must be driven to the rails. Junction areas are left to the kit, which computes them when `as` is 0.
