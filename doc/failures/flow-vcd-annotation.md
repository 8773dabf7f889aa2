# Logic power with 6% of the pins annotated

The first whole run of `flow/run_flow.py` stopped at the power figure: report_activity_annotation counted 35 pins from the VCD and 570 unannotated, 5.8% against the script's floor of 95%. The testbench dumped with `$dumpvars(1, dut)`, which gives the nets of the netlist's top level. OpenSTA's read_vcd annotates pins, and at that level only the 35 ports are pins; the rest of the power would have come from activity that OpenSTA propagates by itself.

`flow/tb_power.sv` now dumps two levels, so the VCD holds the ports of every cell instance, and 605 of 605 pins are annotated. The figure moved from 3.26 to 3.75 uW. The script still fails below 95%.
