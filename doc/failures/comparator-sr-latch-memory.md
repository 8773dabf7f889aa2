# Comparator offset that followed the previous decision

The first comparator drove its NOR SR latch straight from the latch nodes LP and LN. At ss, 1.08 V, -10 C and 0 V common mode, with the trim word at -32, an input of -11 mV was decided low after a high decision and high after a low one, so the offset moved by about 1 mV with the state that the SR latch held. The input capacitance of a NOR gate depends on the level of its output, and the latch nodes saw the difference.

Two minimum inverters now sit between each latch node and the SR latch. Each latch node sees the same inverter input whatever the SR latch holds, and the same test decides every input alike after either previous decision.
