# Offset error from the project's relative tolerance

The offset of the comparator measured by bisection moved with the simulator's tolerances. With the project's `reltol=1e-4` and a 1 ns maximum step, the offset at 0 V common mode read 0.83 mV where tighter runs agreed on 0.17 mV, and a 10 ns maximum step at `reltol=1e-4` flipped decisions 60 uV from the threshold. At `reltol=1e-5` the offset no longer depends on the maximum step between 1 and 50 ns.

`comp_trim` sets `reltol=2e-5` in its own session, which agrees with `reltol=3e-6` within 0.03 mV, and allows a 20 ns maximum step. `comp_speed` keeps the project's tolerance, because a decision time is not sensitive to it.
