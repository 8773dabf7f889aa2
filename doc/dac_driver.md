# Bottom-plate drivers

`lulsar_dac_driver` drives the bottom plates of one side's capacitor array. Each bit is a small inverter on VDD followed by a larger inverter between VREF and VSS. While Ck is high the bottom-plate line Bk is held at VREF, and when Ck falls Bk is taken to ground. The first inverter gives the output stage one clean edge whatever logic cell drives Ck. A PMOS with its gate on VSS holds the dummy unit's line BD at VREF through the same device as bit 0, so the dummy sees the same source impedance.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V, ground |
| VREF | supply | 1.0 V reference, the only source of bottom-plate charge |
| C8 ... C0 | input | high holds Bk at VREF, low takes it to ground |
| B8 ... B0 | output | bottom-plate lines of bits 8 to 0 |
| BD | output | bottom plate of the dummy unit, always at VREF |

## Sizing

Every device has the minimum length of 0.13 um. The output stages scale with the bit's capacitance down to bit 5, and bits 4 to 0 use minimum devices.

| Bit | Units | Input PMOS / NMOS (um) | Output PMOS / NMOS (um) |
|---|---|---|---|
| 8 | 256 | 1.0 / 0.5 | 4.0 in 4 fingers / 2.0 in 2 fingers |
| 7 | 128 | 0.6 / 0.3 | 2.0 in 2 fingers / 1.0 |
| 6 | 64 | 0.3 / 0.15 | 1.0 / 0.5 |
| 5 | 32 | 0.3 / 0.15 | 0.6 / 0.3 |
| 4 to 0 | 16 to 1 | 0.3 / 0.15 | 0.3 / 0.15 |
| BD tie | 1 | | 0.3 |

The bit 8 step settles within a fifth of its 100 ns budget at every corner but ss_1p08_m10, where it takes 21 ns, so none of the devices was enlarged when the cell was drawn.

## Layout

The cell is drawn by `layout/draw_dac_driver.py` from the kit's PCells. `make layout` (or `make build/layout/lulsar_dac_driver.gds` for this cell alone) writes `build/layout/lulsar_dac_driver.gds`. The cell measures 113.48 x 10.88 um (1235 um2). The drawn array is 88.9 um wide and 158.1 um tall, so the macro's top cell, not drawn yet, will place the drivers along the array's long edge.

Each bit has a column of its own, 11.3 um apart, from bit 8 on the left to the dummy tie on the right. The rows are, bottom up: the VDD rail with its NWell tie, the input PMOS, the input NMOS, the VSS rail with its substrate tie, the output NMOS, the output PMOS, and the VREF rail with its NWell tie. The input PMOS sit in a VDD well and the output PMOS in a VREF well of their own, and the two wells are about 4.8 um apart, so the buried layer under each well tie keeps its distance from the other well. Each rail is 1 um of Metal1 over a tie that runs the whole width of the cell, with a Metal3 strap above it (1.4 um for VREF and VSS, 1 um for VDD), stacked down about every 2 um.

The control inputs enter at the bottom edge and the bottom-plate lines leave at the top edge, all on vertical Metal2 lines that reach the cell's edge. N8 to N0 cross the VSS rail on Metal2. The supplies are labelled on the Metal1 rails at the middle of the cell.

| Pin | x (um) | Pin | x (um) |
|---|---|---|---|
| C8, B8 | 1.44, 4.47 | C3, B3 | 57.94, 60.01 |
| C7, B7 | 12.74, 14.75 | C2, B2 | 69.24, 71.31 |
| C6, B6 | 24.04, 26.08 | C1, B1 | 80.54, 82.61 |
| C5, B5 | 35.34, 37.38 | C0, B0 | 91.84, 93.91 |
| C4, B4 | 46.64, 48.71 | BD | 104.145 |

C pins are at y = 0 and B pins at y = 10.88 um. The script prints the bottom-plate pins' positions each time that it runs. If the array's lines leave its edge elsewhere, change `COLUMN_PITCH` and `COLUMN_MARGIN`.

![Driver layout](dac_driver_layout.png)

The picture was made with `python3 layout/plot_layout.py build/layout/lulsar_dac_driver.gds -o doc/dac_driver_layout.png`.

The extraction with wire resistance gives 51 fF of wiring capacitance and 415 resistors. With the rails' resistance included, each edge of the bit 8 step settles 0.2 to 0.7 ns later than on the same cell extracted with capacitance alone (`signoff sim signoff/lulsar_dac_driver.toml driver_step -j 2` without the `parasitics` key, every corner), so the rails are wide enough.

## Testbench

`benches/driver_step.sp` loads every output with its bit's share of the array, 2^k units of 3 x 3 um cap_cmim (one unit on BD) from Bk to one top node, and starts the top node at 0.5 V. VREF comes from the corner's ideal 1.0 V source through 100 ohm. C8 comes from an sg13g2_buf_1 fed through 500 ohm. It falls at 50 ns, which takes B8 to ground as in the first decision of a conversion, and rises at 550 ns, which returns B8 to VREF. Bits 7 to 0 stay high.

Each bit's units are one cap_cmim instance with `m=2^k`. The bench runs at corners without mismatch, and at a corner this gives the same capacitance as separate instances (3.579 pF for 256 units either way).

`lulsar/driver_step.py` reads the top plate from the run and, for each C8 edge, measures the time from C8 crossing VDD/2 to the last time that the top plate leaves a band of 0.1 LSB about its final value. With a full scale of ±VREF differential, 1 LSB is 2 VREF/1024 differential, so one side's top plate must be within 0.1 VREF/1024 (97.7 uV) of its final value. The final value is read 10 ns before the next edge, because the drivers start to move the top plate before C8 reaches VDD/2. The script prints both edges and `settle_ns`, the worse of the two. It fails when the top plate does not move by at least VREF/4 in the expected direction on each edge, when the edges are not one fall followed by one rise, and when the top plate still leaves the band in the last 50 ns of a window. `tests/test_driver_step.py` checks it against exponential steps of known time constant.

## Results

The figures below come from `signoff run signoff/lulsar_dac_driver.toml -j 2`, on the drivers extracted with wire resistance.

| Corner | Falling step (ns) | Rising step (ns) | Top-plate step (mV) |
|---|---|---|---|
| tt_1p20_27 | 16.19 | 11.46 | -500.6 |
| ss_1p08_m10 | 21.24 | 15.16 | -499.4 |
| ff_1p32_70 | 12.06 | 8.29 | -502.8 |

The budget is 100 ns at every corner. The falling step is the slower one, because the top plate drags the lines of bits 7 to 0 down with it and their small PMOS must recharge them from VREF.

## Sign-off

`signoff/lulsar_dac_driver.toml` runs DRC, LVS and extraction on the cell, and the step bench at the three corners. The kit's DRC deck that `signoff` runs checks the latch-up tie distance (LU.b) and the spaces beside wide lines with the other rules. It also plants one layout fault (`tests/faults/driver_dummy_gate_on_vref.patch`), which LVS must catch. A whole run takes about 72 s on two cores (105 s on one), of which DRC takes 9 s, LVS 1 s, extraction 5 s, the benches 69 s and the fault 2 s, partly side by side.
