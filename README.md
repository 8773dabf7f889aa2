# lulsar

lulsar is a 10-bit, 100 kS/s fully differential successive-approximation ADC hard macro in IHP SG13G2, built from sg13_lv devices for a wearable biopotential and optical pulse chip. It converts ±1.0 V differential around a 0.5 V common mode against a 1.0 V reference, from a 1.08 to 1.32 V supply over -10 to 70 C, and aims at 55 dB SNDR within 12 uW. One conversion takes 12 cycles of a 1.2 MHz clock, and one LSB is 1.953 mV.

```
            VREF (1.0 V)                       TRIM[5:0]
              |                                   |
 VINP --[ bootstrap P ]--+-- TOPP --------+   +---v--------------+
                         |                +-->| comparator       |  OUTP/OUTN
                    [ CDAC P ]<-[drivers P]   | PMOS-input latch |----------+
                         ^         ^          | SR latch, trim   |          |
                         |      DACP[8:0]  +->|                  |          v
 VINN --[ bootstrap N ]--+-- TOPN ---------+  +------------------+   +-------------+
                    [ CDAC N ]<-[drivers N]          ^ COMPCLK      |  SAR logic  |--> DOUT[9:0]
                                   ^                 |              | (SV, cosim) |--> DRDY
                                DACN[8:0] <----------+--------------|             |<-- CLK, RST_N
                                                    SAMPLE ---------+-------------+
```

Bootstrapped NMOS switches sample the inputs onto the top plates of two binary-weighted cap_cmim arrays whose bottom plates rest at VREF. After each decision only the array on the higher side moves one capacitor from VREF to ground (monotonic switching), so the comparator common mode falls from 0.5 V towards 0 V and a PMOS-input latch serves as the comparator. Its offset is trimmed by a signed 6-bit bank of MOS capacitors on the latch nodes, set from the TRIM pins. The SAR logic is synthesisable SystemVerilog that runs inside ngspice through d_cosim and Verilator.

## Results

Every figure below comes from the schematic (transistors with estimated wire loads), because no block is drawn yet. They were printed by one run of `signoff run signoff/lulsar.toml --only spec` on the sources of this revision, and CI prints them again on every run. The limits are the specification's.

| Row | Limit | tt_1p20_27 | ss_1p08_m10 | ff_1p32_70 | Source |
|---|---|---|---|---|---|
| function_typical: code error, 16 DC inputs over ±0.95 V, after best-fit offset and gain | ±2 LSB | ±0.44 | | | schematic |
| dc_linearity: the same at every corner | ±2 LSB | ±0.44 | ±0.44 | ±0.53 | schematic |
| offset_trimmed: residual offset over supply and temperature, 30 seeds | ±1.5 mV | -0.90 to +0.33 | -0.73 to +0.48 | -0.80 to +0.33 | schematic |
| comp_resolve: decision time for ±0.6 mV, common mode 0.5 to 0 V | 200 ns | 29.4 | 49.0 | 23.7 | schematic |
| switch_sfdr: SFDR of the sampled 1.9 Vpp sine | 66 dB min | 104.9 | 102.0 | 96.0 | schematic |
| power_analog: VDD and VREF power at 100 kS/s | 12 uW | 0.76 | | | schematic |
| trim_pins: word through the pins minus word on the comparator alone | ±1 | 0 | | | schematic |
| offset_sigma_untrimmed (reported), 30 seeds | | 1.54 mV | 1.49 mV | 1.62 mV | schematic |
| gain_error (reported) | | 0.68% | 0.68% | 0.73% | schematic |
| full scale from the fit (reported by `adc_dc`) | | ±0.993 V | ±0.993 V | ±0.993 V | schematic |
| sndr, sndr_stretch, dnl, model_agreement | 55 dB, 58 dB, ±0.8 LSB, ±1 LSB | not built | | | model |
| power_logic, logic_bench, logic_reset, logic slack and routing | | not built | | | flow, RTL |

The `switch_sfdr` figures come from `signoff sim signoff/lulsar.toml switch_sfdr` at each corner, run after its deck was changed to write the SAMPLE edges out point by point (`doc/failures/switch-sfdr-timestep.md`). Every device of the switch stays within 1.45 V (1.38 V at ff_1p32_70). The switch misses its hold-leakage budget: 1.41 nA at ff_1p32_70 with 1 V across, against 0.4 nA, or about 0.8 LSB of droop over a conversion (`doc/failures/bootstrap-hold-leakage.md`). The power figure holds the analog blocks and the cells at the logic boundary. The logic's own power will come from the routed flow, which is not run yet.

The comparator offset moves with the common mode more than planned. Over 0.5 to 0 V the trimmed offsets of the 30 samples at typical span -2.8 to +2.0 mV, against a budget of 0.5 mV of change (`doc/comparator.md`). No row judges this on transistors, but the model's DNL and SNDR will.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V, ground |
| VREF | input | 1.0 V reference, also the bottom-plate supply of the arrays |
| VINP, VINN | analog input | each 0 to 1.0 V around a 0.5 V common mode |
| CLK | input | 1.2 MHz, 50% duty, one conversion every 12 cycles |
| RST_N | input | active-low reset, asserted asynchronously, released on the third rising CLK edge |
| TRIM[5:0] | input | comparator offset trim, two's complement, static |
| DOUT[9:0] | output | result, offset binary (0 is -FS, 1023 is +FS), valid while DRDY is high |
| DRDY | output | high for one clock cycle (P0) when DOUT changes |

## Conversion timing

The logic counts phases P0 to P11 on the rising edge of CLK. SAMPLE is high in P0 and P1, so the inputs track for 1.67 us, and falls at the P2 edge, which is the sampling instant. The comparator evaluates while CLK is low in P2 to P11. At each edge from P3 to P11 the previous decision is registered and capacitor 256, 128 ... 1 of the higher side goes to ground. At the P0 edge the LSB is registered, DOUT is updated, DRDY rises for one cycle and every bottom plate returns to VREF.

In reset SAMPLE is low, so the bootstrap capacitors charge, the comparator is held in reset, every bottom plate is at VREF, and DOUT and DRDY are 0. The first conversion after release starts with its track in P0 on the third rising edge, and its DRDY follows a whole conversion later. A reset asserted during a conversion abandons it without a DRDY.

## Blocks

| Cell | File | Contents |
|---|---|---|
| `lulsar_bootstrap` | `spice/lulsar_bootstrap.sp` | constant-Vgs NMOS switch, cap_cmim boost capacitor, its clock inverters |
| `lulsar_cdac` | `spice/lulsar_cdac.sp` | one side's array, 256 to 1 units of 3 x 3 um cap_cmim and a dummy unit, each unit its own instance (generated by `scripts/gen_cdac.py`) |
| `lulsar_dac_driver` | `spice/lulsar_dac_driver.sp` | one side's nine bottom-plate drivers between VREF and VSS, sized per bit, and the dummy's tie to VREF |
| `lulsar_comparator` | `spice/lulsar_comparator.sp` | PMOS-input latch with a current-limiting clocked tail, NOR SR latch, trim bank, clock buffer |
| `lulsar_adc` | `spice/lulsar_adc.sp` | top level: the blocks above, the logic as a d_cosim instance with its bridges, and the kit's sg13g2 cells at the logic boundary |
| `lulsar_sar` | `rtl/lulsar_sar.sv` | SAR logic, with `rtl/lulsar_sar_cosim.sv` as its d_cosim wrapper |

No feedback amplifier and no self-biased block is in the design, so no stability or start-up row applies. The comparator tail is a clocked switch that sets its own current.

## Getting started

You need the `signoff` command installed on this machine, together with ngspice 45, Verilator, Icarus Verilog, Python 3 with numpy and pytest, and the IHP SG13G2 PDK under `$PDK_ROOT`. `signoff` is the project's sign-off tool: it runs the benches at every corner and holds each figure to the specification. Only a run whose last line is SIGNOFF PASS is signed off.

Run the converter at typical and print its codes:

    make codes

Run the tests, which is what CI runs:

    make test

`make test` builds the Verilator library of the logic, checks the generated array netlist against its generator, runs the pytest suite, runs `signoff run` whole on each configuration in `signoff/`, and prints `signoff/pending`, the list of figures and parts that are not met or not built yet. To run one bench at one corner while you work, use `signoff sim signoff/lulsar.toml adc_dc --corner tt_1p20_27`.

## Benches

Every bench feeds its signals through a real source impedance with real edges (500 ohm inputs, VREF through 100 ohm, the clock through 500 ohm with 2 ns edges, VDD through 1 ohm) and loads each block with its next stage.

| Bench | Kind | Measures | Rows | CPU time of one run |
|---|---|---|---|---|
| `comp_speed` | deck | decision time for ±0.6 mV at common modes 0.5 to 0 V, inputs on the DAC top plates; energy a decision, input capacitance | comp_resolve | 16 s at tt_1p20_27, 13 s at ss_1p08_m10 |
| `comp_trim` | command, `benches/comp_trim.py` | untrimmed offset, production trim search at 27 C and 1.2 V, the held word's offset at 3 supplies and 3 temperatures, trimmed offset at common modes 0.5 to 0 V, trim step | offset_trimmed, offset_sigma_untrimmed | 18 to 25 s, 22.7 s on average over 30 samples at tt_1p20_27 |
| `switch_sfdr` | deck and `lulsar/sfdr.py` | SFDR of 64 coherent held samples of a 1.9 Vpp sine at 45.3125 kHz on the DAC load; peak device voltages in the switch | switch_sfdr | 79 to 84 s |
| `adc_dc` | deck with d_cosim and `lulsar/dcfit.py` | the whole converter from a supply ramp and reset, 16 DC inputs over ±0.95 V with a reset in conversion 9, code error after best-fit offset and gain, gain error, full scale, VDD and VREF power over six whole conversions | function_typical, dc_linearity, power_analog, gain_error | 10.9 min at tt_1p20_27 |
| `trim_pins` | command, `benches/trim_pins.py` | the trim search through the converter's TRIM pins and DOUT[9] against the search on the comparator alone, for words +21 and -22 | trim_pins (own row) | 8.2 min at tt_1p20_27 |

`adc_dc` misses its CPU budget of 6 minutes a run. It needs `reltol=1e-4`, because a looser tolerance loses charge on the floating top plates (`doc/failures/converter-reltol.md`), and 87% of its time goes to evaluating about 400 transistors.

The measurement scripts (`lulsar/dcfit.py`, `lulsar/sfdr.py`, `lulsar/trim.py`, `lulsar/converter.py`) have their own tests under `tests/`, run by `make pytest`, with their inputs in `tests/cases/`.

## Documents

- `doc/design_review.rst` lists the faults found in the plan, their fixes and what covers them.
- `doc/failures/` keeps a short note on each design failure, with its cause and fix.

## References

- "Low-Power Successive Approximation A/D Converter", final-year telecommunication engineering project, Public University of Navarre, 2013 (in Spanish), sections 2.4 (monotonic switching), 3.4 (comparator) and 3.6 to 3.7 (bootstrapped switch).
- Y. Liu et al., "A 10-bit 50-MS/s SAR ADC With a Monotonic Capacitor Switching Procedure", IEEE JSSC, 2010.
- "Donovan's A/D Converter", chapter 3 of a project report on the converter of Donovan and Flynn (in Spanish), on offset handled by calibration rather than by precise comparators.
