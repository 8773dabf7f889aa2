# Model run over its CPU budget in Icarus

The model bench must stay under 30 CPU-seconds a run, and most of that goes to the comparator's transistor decisions. The first model testbench ran `rtl/lulsar_sar.sv` and `model/lulsar_model.sv` in Icarus (`iverilog -g2012`, `vvp`). 2000 conversions took 1.9 s, so the ramp of 74467 conversions and the 4096-sample sine would have taken about 75 s on their own. Caching each side's total capacitance instead of summing it at every decision brought it to 1.05 s, still 40 s a run.

The model testbench is now built once by Verilator (`make model`, `build/model/model_tb`) and runs the ramp in 0.5 s. A model run took 22 CPU-seconds at tt_1p20_27 (`signoff sim signoff/lulsar.toml model --corner tt_1p20_27 --samples 2`), 21 of them in ngspice. The logic bench keeps Icarus, because it converts about a thousand inputs and its reset test needs four-state values, which Verilator does not keep.
