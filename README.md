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

Bootstrapped NMOS switches sample the inputs onto the top plates of two binary-weighted cap_cmim arrays whose bottom plates rest at VREF. After each decision only the array on the higher side moves one capacitor from VREF to ground (monotonic switching), so the comparator common mode falls from 0.5 V towards 0 V and a PMOS-input latch serves as the comparator. A cross-coupled NMOS pre-latch on the input pair's drains takes each decision while the pair is still in saturation, even at 0 V common mode, so the comparator's offset holds over the conversion. Its offset is trimmed by a signed 6-bit bank of MOS capacitors on the pair's drains, driven from the TRIM pins through buffers on the comparator's own rails. The comparator, the capacitor arrays and their bottom-plate drivers are drawn, and every bench simulates their extracted netlists. The SAR logic is synthesisable SystemVerilog that runs inside ngspice through d_cosim and Verilator, and goes through the kit's stock OpenROAD flow. A real-number model of the converter, with its parameters from block runs at each corner and mismatch sample, carries the records that transistors can't: SNDR, DNL and the trim search with noise.

The integrator's guide is the datasheet, `doc/datasheet.md`.

## Results

The comparator, both capacitor arrays and their drivers are drawn, and every row below simulates their extracted netlists. The switches and the boundary cells are still schematics, so `signoff` labels the converter's figures "schematic" ("on the schematic" in its table). Rows marked model come from the real-number model, whose parameters come from block runs of the same netlists at the same corner, and whose comparator noise is an estimate from `.noise`. A model sample with mismatch is a draw from the kit's distributions and not the transistor converter's part of the same seed number: ngspice draws each device's mismatch in the order in which a deck expands its devices, so the comparator-alone decks and the converter deck give different parts for one seed. No figure below pairs two decks of one seed as one part, and `trim_pins` and `model_agreement` run without mismatch. The figures were printed by one run of `.ci/run` on a clean clone of commit 7eb0508, whose later commits change only documents and the datasheet's plots, and CI prints them again on every run. Every configuration ends in SIGNOFF PASS, and `signoff/pending` is empty. The limits are the specification's, except the rows marked as the project's own. The model's figures at tt_1p20_27 (`dnl`) and its trim residual at ss_1p08_m10 and ff_1p32_70 differ from earlier runs because the model bench now measures the held word's offset at the word that the search found. It used to measure it at the search's last trial word, which differs from the found word when that trial is rejected, as it was in about half the seeds.

| Row | Limit | tt_1p20_27 | ss_1p08_m10 | ff_1p32_70 | Source |
|---|---|---|---|---|---|
| function_typical: code error, 16 DC inputs over ±0.95 V, after best-fit offset and gain | ±2 LSB | -0.49 to +0.44 | | | extracted |
| dc_linearity: the same at every corner | ±2 LSB | -0.49 to +0.44 | -0.45 to +0.44 | -0.77 to +0.21 | extracted |
| offset_trimmed: residual offset over supply and temperature, range of the 30 simulated parts | ±1.5 mV | -0.68 to +0.33 | -0.63 to +0.28 | -0.73 to +0.53 | extracted |
| offset_cm_shift (own): trimmed offset over common mode 0.5 to 0 V, largest minus smallest, 30 seeds | 1.0 mV | 0.125 | 0.125 | 0.125 | extracted |
| comp_resolve: decision time for ±0.6 mV about the threshold, common mode 0.5 to 0 V | 200 ns | 57 to 112 | 77 to 130 | 52 to 114 | extracted |
| switch_sfdr: SFDR of the sampled 1.9 Vpp sine, read at the LSB decision | 66 dB min | 102.4 | 101.4 | 73.9 | schematic switch |
| switch_device_voltage (own): largest device voltage in the switches over that run | 1.45 V | 1.31 | 1.33 | 1.38 | schematic switch |
| sndr: 1.9 Vpp sine at 44.995 kHz, 4096 samples, worst of 30 seeds | 55 dB min | 60.89 | 60.88 | 60.74 | model |
| sndr_stretch: the same | 58 dB min (stretch) | met | met | met | model |
| dnl: most negative and most positive, 30 seeds, ramp with 72 hits a code | ±0.8 LSB | -0.24 to +0.18 | | | model |
| dnl_corners (own): the same at every corner | ±0.8 LSB | -0.24 to +0.18 | -0.20 to +0.23 | -0.21 to +0.20 | model |
| model_trim_noise (own): residual at 27 C, 1.2 V and 0.5 V after the 63-vote search on the model with noise, 30 seeds | ±0.75 mV | -0.35 to -0.05 | -0.64 to +0.15 | -0.55 to +0.15 | model |
| model_agreement: model code minus transistor code, 16 DC inputs | ±1 LSB | -1 to 0 | | | model and extracted |
| power_analog: VDD and VREF power at 100 kS/s | 12 uW | 2.13 | | | extracted |
| power_logic: routed logic at the typical library, 1.2 MHz, simulated activity | 12 uW | 3.75 | | | flow |
| power_total_uw (goal): power_analog plus power_logic | 12 uW | 5.88 | | | |
| logic_bench: failed checks of the self-checking bench around the model | 0 | 0 | | | RTL |
| logic_reset: unknown output bits after reset, Icarus | 0 | 0 | | | RTL |
| logic_setup_slack, logic_hold_slack: routed logic, slow and fast corners, 5% derate | 0 ns min | 9.65 and 0.138 ns | | | flow |
| logic_route: violations left by detailed routing | 0 | 0 | | | flow |
| trim_pins (own): word through the pins minus word on the comparator alone | ±1 | 0 | | | extracted |
| trim_carry_steps (own): offset step across each major carry of the trim word | 0.05 mV min | 0.35 to 0.45 | 0.31 to 0.44 | 0.37 to 0.48 | extracted |
| offset_sigma_untrimmed (reported), 30 seeds | | 1.79 mV | 1.73 mV | 1.86 mV | extracted |
| gain_error (reported) | | 1.56% | 1.43% | 1.73% | extracted |
| full scale from the fit (reported by `adc_dc`) | | ±0.985 V | ±0.986 V | ±0.983 V | extracted |

Every planted fault is caught: the switch driven from VDD fails switch_sfdr, the TRIM pins wired in reverse fail trim_pins, one bit 7 unit of the drawn array joined to the bit 8 line fails dnl (DNL of -1.0 to +2.16 LSB over the 30 seeds at typical, 21 missing codes in all), and a step decode one phase late fails logic_bench. Each drawn block's own layout fault fails its LVS.

### Drawn blocks

Each drawn block has its own configuration of kind analog, which runs DRC, LVS, extraction, a bench on the extracted cell alone at the three corners and a planted layout fault. All three sign off.

| Configuration | Cell size | Rows of the project's own | Layout fault |
|---|---|---|---|
| `signoff/lulsar_comparator.toml` | 41.1 x 37.6 um | comp_resolve, prelatch_release_margin | one via left out at the XN drain crossing, fails lvs |
| `signoff/lulsar_cdac.toml` | 88.9 x 158.1 um | cdac_weight_error (±0.1 LSB), cdac_top_parasitic (3%), cdac_top_parasitic_bcs (4% at ff_1p32_70) | one bit 7 unit joined to the bit 8 line, fails lvs |
| `signoff/lulsar_dac_driver.toml` | 113.5 x 10.9 um | driver_settle (100 ns) | the dummy tie's gate drawn onto VREF, fails lvs |

The kit's DRC deck that `signoff` runs on each drawn block checks, among its rules, the latch-up tie distance (LU.b) and the spaces beside wide lines (M1.e, M1.f, M2.e to M5.f and TM2.bR). Its log on the drivers executes each of them, so the project keeps no script of its own for these rules.

The array's bench (`cdac_weights`, an `.ac` run on the extracted cell alone) finds every bit's weight within 0.041 LSB of its binary ideal, against exactly zero on the schematic. Bit 3 is the worst, +0.037 LSB at tt_1p20_27, +0.034 at ss_1p08_m10 and +0.041 at ff_1p32_70, and bits 8 and 7 read +0.008 and -0.020 LSB at typical. The extracted top plate carries 91.4 fF of wiring a side at every corner (1.24%, 1.13% and 1.37% of the array), of which 76.0 fF goes to BD through the dummy ring and the shield grid and 15.4 fF to the substrate. The schematic carries none, where it once carried a 30 fF estimate, and the comparator benches now load each input with the measured 91.4 fF. The extracted unit is 14.40 fF at typical against 13.98 fF in the schematic, the share of its own strap. With the switch and comparator, the model's block runs find 0.48% of further parasitic at typical (0.44% at ss, 0.53% at ff) beside the dummy unit and its wiring to BD (90.4 fF). The fit of `adc_dc` gives a full scale of ±0.985 V at typical (±0.986 V at ss, ±0.983 V at ff) and a gain error of 1.56% (1.43%, 1.73%), against ±0.993 V and 0.74% when the arrays were schematics with a 30 fF top-plate estimate. The analog power at typical rose from 1.31 to 2.13 uW with the bottom-plate lines' extracted wiring (B8 about 1.6 pF, mostly coupling to its neighbours) and the longer pre-latch hold.

The drivers' bench (`driver_step`) settles the bit 8 step to 0.1 LSB in 16.2 ns at typical, 21.2 ns at ss_1p08_m10 and 12.1 ns at ff_1p32_70 (100 ns budget), on the cell extracted with wire resistance. The comparator's release stage was lengthened (`doc/failures/comparator-prelatch-release.md`), and its pre-latch now releases at least 4.9 regeneration time constants after its decision (ss_1p08_m10, 0.5 V common mode; 11.7 at typical and 16.7 at ff_1p32_70).

![Capacitor array layout](doc/cdac_layout.png)

![Comparator layout](doc/comparator_layout.png)

![Driver layout](doc/dac_driver_layout.png)

The extracted wiring adds 20.0 fF to XP, 19.7 fF to XN, 8.3 fF to LP and 8.2 fF to LN, against 1.5 fF a node in the schematic's old estimates. The trim step on the extracted cell is 0.40 mV at typical (0.395 mV at ss and 0.40 mV at ff, 27 C and 1.2 V, means of 30 seeds), and it changes by 2.0 to 3.5% between 0.5 V and 0 V common mode. Every step across the word's major carries lies between 0.31 and 0.48 mV. Every device of the switches stays within 1.38 V. The switch misses its hold-leakage budget (`doc/failures/bootstrap-hold-leakage.md`), which shows in switch_sfdr at ff_1p32_70, still 7.9 dB above the limit.

The model's comparator input noise is 0.13 to 0.22 mV rms (estimate from `.noise`, the larger of 0.5 V and 0 V common mode, integrated over the time from the clock edge to the pre-latch's onset), below the 0.35 mV budget. The model's SNDR lies within 0.8 dB of the 61.5 dB that an ideal 10-bit converter gives at this amplitude, and the model agrees with the transistors on every input within one code. The long sine record of the transistor converter (`make sine-record`, `doc/sine_record.md`, 64 coherent codes of a 1.9 Vpp sine at 45.3125 kHz) gives 61.42 dB SNDR and 68.68 dB SFDR at tt_1p20_27, 61.68 dB and 69.65 dB at ss_1p08_m10 and 61.14 dB and 69.78 dB at ff_1p32_70, beside the model's 60.74 to 61.33 dB. All 66 conversions completed at every corner, at tt_1p20_27 with a 0.5 ns step, since the 2 ns step that held at the other two corners stopped there after 21 conversions.

Four budgets of the plan are missed, none of them a limit. The decision time exceeds its 50 ns budget at every corner (52 to 130 ns), because the comparator's pre-latch is held until 85 to 100 ns after the clock falls. The comparator takes 1.0 pJ a decision at typical and 3.0 pJ at ff_1p32_70 against 0.3 pJ, over whole clock cycles and leakage included. Its release stage draws a large share of that, because the input of its minimum inverter ramps slowly through the window where both devices conduct (R17 in `doc/design_review.rst`, not yet mended). The logic takes 3.75 uW against 3.0 uW (`doc/failures/logic-power-budget.md`). `adc_dc` costs more than its 6 CPU-minutes a run. A model run takes 16.7 CPU-seconds on average in CI, within its 30.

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
| `lulsar_cdac` | `spice/lulsar_cdac.sp` (generated by `scripts/gen_cdac.py`), drawn by `layout/draw_cdac.py` | one side's array, 256 to 1 units of 3 x 3 um cap_cmim and a dummy unit, each unit its own instance on its own bottom plate, in a ring of 100 dummy units on BD |
| `lulsar_dac_driver` | `spice/lulsar_dac_driver.sp`, drawn by `layout/draw_dac_driver.py` | one side's nine bottom-plate drivers between VREF and VSS, sized per bit, and the dummy's tie to VREF |
| `lulsar_comparator` | `spice/lulsar_comparator.sp`, drawn by `layout/draw_comparator.py` | PMOS-input pair with a current-limiting clocked tail, NMOS pre-latch with a delayed release, latch, NOR SR latch, trim bank and its drivers, clock buffer |
| `lulsar_adc` | `spice/lulsar_adc.sp` | top level: the blocks above, the logic as a d_cosim instance with its bridges, and the kit's sg13g2 cells at the logic boundary |
| `lulsar_sar` | `rtl/lulsar_sar.sv` | SAR logic, with `rtl/lulsar_clock_gate.sv` (the kit's sg13g2_lgcp_1 in the flow) gating the result register's clock, and `rtl/lulsar_sar_cosim.sv` as its d_cosim wrapper |
| `lulsar_model` | `model/lulsar_model.sv` | real-number model of the switches, arrays and comparator: the sampled charge on each top plate with kT/C noise, each bit's capacitance and the parasitic on each side, monotonic switching, the comparator's offset as a table over common mode plus the trim step times the word's distance from the held word, and its input noise |

No feedback amplifier and no self-biased block is in the design, so no stability or start-up row applies. The comparator tail is a clocked switch that sets its own current, and the pre-latch release is a delayed copy of the comparator clock.

## Getting started

You need the `signoff` command installed on this machine, together with ngspice 45, Verilator, Icarus Verilog, Yosys, OpenROAD and OpenROAD-flow-scripts under `$FLOW_HOME`, KLayout's Python module, Python 3 with numpy, pytest and matplotlib, and the IHP SG13G2 PDK under `$PDK_ROOT`. `signoff` is the project's sign-off tool: it runs the benches at every corner, runs DRC, LVS and extraction on the drawn comparator, and holds each figure to the specification. Only a run whose last line is SIGNOFF PASS is signed off.

Draw the comparator, the capacitor array and the drivers into `build/layout/`:

    make layout

Run the converter at typical and print its codes:

    make codes

Run the tests, which is what CI runs:

    make test

`make test` builds the Verilator library of the logic and the model's testbench, checks the generated array netlist against its generator, draws the three cells, runs the pytest suite, runs `signoff run` whole on `signoff/lulsar.toml` with a worker for every core (`nproc`) and, beside it on one more worker, on the drawn blocks' own configurations (`signoff/lulsar_comparator.toml`, `signoff/lulsar_cdac.toml` and `signoff/lulsar_dac_driver.toml`) one after another, and prints `signoff/pending`, the list of figures and parts that are not met or not built yet. To run one bench at one corner while you work, use `signoff sim signoff/lulsar.toml adc_dc --corner tt_1p20_27`.

After a whole run, `make datasheet` plots the datasheet's curves from it, and `make model-records` writes the long model records.

`make sine-record` converts 66 samples of a coherent 1.9 Vpp sine on the transistor converter at each corner, one core a corner and about an hour at ss_1p08_m10 and ff_1p32_70 and two at tt_1p20_27, and writes SNDR and SFDR from the codes to `doc/sine_record.md`, outside CI.

`make crossings` runs the shortest bench of each block once at the crossings of the supply and temperature ranges, and at skewed and passive corners, outside CI (`doc/crossings.md`).

## Benches

Every bench feeds its signals through a real source impedance with real edges (500 ohm inputs, VREF through 100 ohm, the clock through 500 ohm with 2 ns edges, VDD through 1 ohm) and loads each block with its next stage.

| Bench | Kind | Measures | Rows | CPU time of one run |
|---|---|---|---|---|
| `comp_speed` | deck and `lulsar/prelatch.py` | at common modes 0.5 to 0 V the threshold at reltol 2e-5, searched from the last common mode's threshold with each search decision ended 5 ns after SET or CLEAR rises, then the decision time for ±0.6 mV about it over a whole clock cycle, inputs on cap_cmim units of one array's area and the drawn array's 91.4 fF of top-plate parasitic; the pre-latch's release after its decision in regeneration time constants; the pair's source-drain voltage at the pre-latch onset at 0 V, energy a decision, input capacitance | comp_resolve (both configurations), prelatch_release_margin (own, comparator configuration) | 31 s a run in CI |
| `comp_decision` | deck, filled by `comp_trim` and the model's block runs | one decision of the comparator on the DAC load; the plain deck that the command benches fill with their parameters | none | seconds |
| `comp_trim` | command, `benches/comp_trim.py` on `benches/comp_decision.sp` | each decision a transient that stops once SET or CLEAR has passed VDD/2 and the outputs have reached the rails, each bisection probing first where the threshold is expected; untrimmed offset, production trim search at 27 C and 1.2 V, the held word's offset at 3 supplies and 3 temperatures, trimmed offset at 0.5, 0.25, 0.125, 0.0625 and 0 V common mode at the corner's own supply and temperature, trim step at 0.5 V and 0 V | offset_trimmed, offset_cm_shift, offset_sigma_untrimmed | 27.6 s on average over the 90 runs of CI, 23 to 36 s |
| `trim_carries` | command, `benches/comp_trim.py --carries` | the offset at words -17 to 16 about the word's major carries, at 0.5 V common mode and the corner's own supply and temperature, bisected to 0.02 mV, and the step across each carry | trim_carry_steps (own) | 32 to 34 s in CI |
| `switch_sfdr` | deck and `lulsar/sfdr.py` | SFDR of 64 coherent held samples of a 1.9 Vpp sine at 45.3125 kHz on the DAC load, each read at the LSB decision; peak device voltages in the switch | switch_sfdr, switch_device_voltage (own) | 66 s a run in CI |
| `adc_dc` | deck with d_cosim and `lulsar/dcfit.py` | the whole converter from a supply ramp and reset, the step at most 2 ns from 2 to 152 ns after each clock fall (`benches/step_pacer.sp`) and 10 ns elsewhere, 16 DC inputs over ±0.95 V with a reset in conversion 9, code error after best-fit offset and gain, gain error, full scale, VDD and VREF power over six whole conversions | function_typical, dc_linearity, power_analog, gain_error | 13.6 min a run in CI |
| `trim_pins` | command, `benches/trim_pins.py` | the trim search through the converter's TRIM pins and DOUT[9] against the search on the comparator alone, one run for each input offset (the row's `offset_mv` parameter), for words +21 and -22 | trim_pins (own) | 298 s a run in CI |
| `model` | command, `benches/model.py` | block runs of this corner and seed (production trim search on the transistors, offset at the held word at 27 C and 1.2 V, trim step from words -32 and +31, offset at five common modes at the corner's own supply and temperature, each bit's capacitance on each side and the top-plate parasitic by `.ac`, the pair's noise from a biased `.noise` fixture), then the model: the 63-vote trim search with noise, a 4096-sample 1.9 Vpp sine at 44.995 kHz, a ramp with 72 hits a code | sndr, sndr_stretch, dnl, dnl_corners (own), model_trim_noise (own) | 16.7 s on average over the 90 runs of CI, 14 to 20 s |
| `model_agreement` | command, `benches/model_agreement.py` | the transistor converter (extracted cells) on the 16 inputs of `adc_dc` from one reset, and the model, silent, with parameters from block runs of the same netlists, at word 0, without mismatch | model_agreement | 782 s in CI |
| `logic` | command, `benches/logic.py`, no corners | `rtl/lulsar_sar.sv` around the model in Icarus: 1050 conversions with every code, over-range inputs, phase and DRDY checks, resets in five phases and from power-up; unknown outputs after reset | logic_bench, logic_reset | 1 s |
| `flow` | command, `flow/run_flow.py`, no corners | the kit's stock OpenROAD flow on the logic at 1.2 MHz, slow and fast corners with a 5% derate, slack of the routed design at each corner, router violations, power at the typical library with the activity of 20 simulated conversions | logic_setup_slack, logic_hold_slack, logic_route, power_logic | 63 s in CI, 70 s wall |
| `adc_sine` | deck with d_cosim and `lulsar/sine_record.py`, `make crossings` and `make sine-record` only | six conversions of a 1.9 Vpp, 45 kHz sine from power-up among the crossings; 66 conversions of a coherent 1.9 Vpp sine at 45.3125 kHz at each corner in `records/lulsar_sine.toml`, SNDR and SFDR of the last 64 codes | none, recorded in `doc/crossings.md` and `doc/sine_record.md` | about 7 min for six conversions; for 66, about 65 min with the 2 ns step and 123 min with 0.5 ns (`doc/sine_record.md`) |
| `cdac_weights` | deck and `lulsar/cdac_weights.py`, array configuration | `.ac` on the extracted array alone: each bit's capacitance to the top plate, its weight error against its binary ideal, the top-plate parasitic | cdac_weight_error, cdac_top_parasitic, cdac_top_parasitic_bcs (own) | seconds |
| `driver_step` | deck and `lulsar/driver_step.py`, driver configuration | the extracted drivers with wire resistance on 2^k cap_cmim units a bit, VREF through 100 ohm: time from each C8 edge until the top plate stays within 0.1 VREF/1024 of its final value | driver_settle (own) | about 20 s |

`adc_dc` misses its CPU budget of 6 minutes a run. It needs `reltol=1e-4`, because a looser tolerance loses charge on the floating top plates (`doc/failures/converter-reltol.md`), and a step of at most 2 ns wherever a latch can regenerate, with an absolute current tolerance of 10 pA, so that the kit's models converge through every decision (`doc/failures/moving-input-timestep.md`). ngspice cannot change a transient's step limit as it runs, so the converter decks (`adc_dc`, `model_agreement`, `trim_pins`) place the step pacer of `benches/step_pacer.sp` beside the converter: two sources in quadrature on two wire loads, switched on from 2 to 152 ns after each clock fall, whose truncation error holds the step under 2 ns there while the rest of each cycle runs at 10 ns. Nothing connects it to the converter. Because the deck holds XSPICE devices, ngspice cuts the transient's trtol from 7 to 1 for the whole circuit, and the decks set it back to 2, which saves about 11% with the same codes (7 changes the code of the +0.95 V input). Device evaluation takes about 90% of the time, 127 of its roughly 400 transistors are in the extracted comparator, and 63 of those are trim-bank capacitor fingers. KLU (`.option klu`) made the deck slower, not faster (`doc/failures/converter-cpu-time.md`).

The times in the table come from the CI run on a clean clone of commit 7eb0508 named below. Those of the command benches are the CPU time that each bench prints for its children. Those of the decks are the wall time of each run, with every core busy and one more worker than cores, so they lie a little above their CPU time.

### CI's cost

`.ci/run` prints the CPU time of its whole process tree (user and system of every child) and its wall time at its end, and `make test` gives `signoff` a worker for every core that `nproc` counts. On a clean clone of commit 7eb0508, with an empty HOME and a copy of `../shared` beside it, on an otherwise quiet machine with 8 cores, it printed 163.2 CPU-minutes and 26 minutes of wall time, and every configuration ended in SIGNOFF PASS. The converter's spec runs took 20.9 minutes and its fault phase 5.0 minutes, after about a minute of build and pytest. Beside them on one more worker, the drawn blocks' configurations took about 4 minutes (comparator, of which DRC 121 s and `comp_speed` 121 s), 0.6 minutes (array) and 1.6 minutes (drivers), counted from the times that each check printed. A second run, on a clean clone of commit e19d547, which adds only a check of ngspice's exit code to two short paths of `comp_trim`, printed 172.9 CPU-minutes and 28 minutes with every figure the same, every bench 7 to 10% slower on the same quiet machine. A machine with 2 cores was not tried. There 163 to 173 CPU-minutes need about 82 to 87 minutes at best, within CI's 120.

CI on a clean clone of 9dc92cb, before the benches below were changed, used about 270 CPU-minutes in its process tree and 43.8 minutes of wall time on a quiet 8-core machine, and the CPU time of each bench in the table was counted from its run folders. No row, limit, corner, sample count or fault changed between the two.

| Bench | Runs in CI | What changed | Figures, 9dc92cb to 7eb0508 | CPU-minutes, 9dc92cb | CPU-minutes, 7eb0508 |
|---|---|---|---|---|---|
| `comp_trim` | 90 | each decision stops when SET or CLEAR rises; each bisection probes first where the threshold is expected, on the same cells | offset_trimmed, offset_cm_shift and offset_sigma_untrimmed the same at every corner | 101 | 41.5 |
| `model` | 90, and 30 under the DAC fault | the comparator runs as in `comp_trim`; the held word's offset measured at the found word (`doc/failures/model-held-word-offset.md`) | sndr and dnl_corners at ss and ff the same; dnl at tt from -0.34 to +0.31 LSB to -0.24 to +0.18 LSB, model_trim_noise at ss and ff from +0.55 and +0.45 mV at most to +0.15 mV, from the fix | 41 | 25.1, and 8.0 under the fault |
| `adc_dc` | 3 | the step paced at 2 ns from 2 to 152 ns after each clock fall, 10 ns elsewhere | the same codes at tt_1p20_27 (compared with a run of 9dc92cb); the same figures at ff_1p32_70; at ss_1p08_m10 the code error from -0.41 to +0.49 LSB to -0.45 to +0.44 LSB; gain error, full scale and power the same at every corner | 59 | 40.8 (wall) |
| `model_agreement` | 1 | the paced step; its comparator runs as in `model` | -1 to 0 codes, the same | 20 | 13.0 |
| `trim_pins` | 2, and 2 under the reversed pins | the paced step, `xtrtol` 2 as in `adc_dc`; the comparator-alone search as in `comp_trim` | words +21 and -22 through the pins and alone, the same | 13 | 9.9, and 9.9 under the fault |
| `comp_speed` | 3, and 3 in the comparator's configuration | each search starts from the last common mode's threshold and stops at SET or CLEAR | every figure the same to the digit printed | 3 | 1.5 (wall) |
| `trim_carries` | 3 | as `comp_trim` | the same | 3 | 1.6 |

`switch_sfdr` (3 runs, and 3 under the switch fault, 3.3 minutes each), the flow (1.0 minute) and the logic bench did not change. The rows `latchup_tie_distance` and `wide_line_space_margin`, with `benches/layout_rules.py`, `lulsar/layout_rules.py` and their test, were removed, because the kit's DRC deck that `signoff` runs checks LU.b and the wide-line spaces itself.

The measurement scripts (`lulsar/dcfit.py`, `lulsar/sfdr.py`, `lulsar/trim.py`, `lulsar/converter.py`, `lulsar/model.py`, `lulsar/blocks.py`, `lulsar/comparator_deck.py`, `lulsar/prelatch.py`, `lulsar/cdac_weights.py`, `lulsar/driver_step.py`, `lulsar/sine_record.py`, `lulsar/flow_reports.py`, `benches/logic.py`, the carry steps of `benches/comp_trim.py` and the datasheet scripts) have their own tests under `tests/`, run by `make pytest`, with their inputs in `tests/cases/` or drawn by the tests themselves.

## Documents

- `doc/datasheet.md` is the integrator's guide: ports, timing, trim, results and curves.
- `doc/model_records.md` holds the long model records made by `make model-records`.
- `doc/comparator.md` describes the comparator, its trim and its layout.
- `doc/cdac.md` describes the capacitor array, its placement of the bits and its layout.
- `doc/dac_driver.md` describes the bottom-plate drivers and their layout.
- `doc/design_review.rst` lists the faults found in the plan and in the first cut, their fixes and what covers them.
- `doc/crossings.md` records the runs at the crossings of the ranges.
- `doc/sine_record.md` records the long sine runs of the transistor converter (generated by `scripts/sine_record.py`).
- `doc/failures/` keeps a short note on each design failure, with its cause and fix.

## References

- "Low-Power Successive Approximation A/D Converter", final-year telecommunication engineering project, Public University of Navarre, 2013 (in Spanish), sections 2.4 (monotonic switching), 3.4 (comparator) and 3.6 to 3.7 (bootstrapped switch).
- Y. Liu et al., "A 10-bit 50-MS/s SAR ADC With a Monotonic Capacitor Switching Procedure", IEEE JSSC, 2010.
- "Donovan's A/D Converter", chapter 3 of a project report on the converter of Donovan and Flynn (in Spanish), on offset handled by calibration rather than by precise comparators.
