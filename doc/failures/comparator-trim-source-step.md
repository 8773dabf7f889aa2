# Timestep failure when trim pins were switched in a running transient

An early `comp_trim` ran one long clocked transient, stopped it between cycles with `stop when`, altered the sources and resumed. Altering the inputs by millivolts worked, but switching the trim word from -32 to +31 stepped all six trim pins by 1.08 V at once and the run failed with "Timestep too small" at the supply node.

Each decision is now a separate short transient from the reset operating point, with every source altered before it starts. Against the clocked run with a whole 417 ns reset before each evaluation, the single evaluation gave the same offsets within 0.03 mV (ss, 1.08 V, -10 C, word -32: -10.52 against -10.50 mV at 0 V common mode, -9.27 against -9.30 mV at 0.5 V), and the tt run without mismatch gave the same residuals within 0.0125 mV.
