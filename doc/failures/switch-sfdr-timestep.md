# switch_sfdr stalling at SAMPLE edges

## What failed

With SAMPLE from a plain pulse source, switch_sfdr stopped with "timestep too small" (trouble with node vdd) in about half of the runs, always 0.6 to 1.1 ns into a rising SAMPLE edge and at a different edge from run to run. Tighter or looser `trtol`, `chgtol`, `abstol`, `gmin`, `itl4`, KLU, trapezoidal integration and a maximum step of 2 to 10 ns all still failed. A bench of one switch with 400 edges in 400 us reproduced it in three runs of four, while the clock inverters alone never failed. The failures came where ngspice took a single step of 0.3 to 0.5 ns across the whole clock cascade (input inverter, kick and gate rise).

## Fix

The deck writes the 2 ns SAMPLE edges out in 100 ps points of a repeating PWL source, so every edge and the first nanosecond after it are taken in steps of at most 100 ps. The one-switch bench then ran 1600 edges without a failure, and the full bench passed at every corner and with maximum steps of 5, 7, 8, 10 and 12 ns. A run takes about 85 CPU-seconds against 60 before.
