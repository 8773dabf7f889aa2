# Unknown-output check armed before reset settled

The first run of the Icarus testbench reported an unknown output at 0.1 ns, the instant RST_N first fell. Each output leaves X in its own delta cycle of that time step, so a change monitor that was already armed saw a mix of known and unknown bits. The logic was correct. The testbench now arms its checks 1 ns after the power-up reset, because every output is unknown until RST_N first falls.
