# Icarus stops at the kit's cell models

The first simulation of the routed netlist for the logic's power did not compile: Icarus 13 printed "sorry: ifnone with an edge-sensitive path is not supported" for each `ifnone` edge path in the specify blocks of `libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v` and wrote no program.

`flow/run_flow.py` now simulates a run-time copy of the models in `$SIGNOFF_DIR/sim`, with each specify block replaced by `assign delayed_X = X;` for every delayed copy of an input that the block's timing checks drove (`delayed_CLK`, `delayed_D` and so on), so that the flip-flops and the clock gate still see their inputs. The simulation is zero-delay, which is all the power figure needs: it counts transitions, and glitches are not among them. `flow/tb_power.sv` checks every result of the 20 conversions against the comparator's answers, so a model that lost its inputs fails the run instead of giving a low power.
