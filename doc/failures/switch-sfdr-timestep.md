# Sampling bench stops with "timestep too small"

`switch_sfdr` at tt_1p20_27 stopped at 603 us of its 646 us transient with "timestep too small" on node vdd, so the corner printed no SFDR, while ss_1p08_m10 and ff_1p32_70 finished (101.9 and 95.7 dB). Runs of the same deck with other maximum steps between 2 and 10 ns stopped at other times or finished, so the failure depends on where the solver's steps fall rather than on one event of the circuit. The same deck with `abstol=1e-10` (from the default 1e-12) finished at every maximum step that was tried.

The cause is not found yet, and the row stands in `signoff/pending` until the bench finishes at every corner. A looser tolerance must not be adopted without checking the held samples against a run at the present one, because the converter lost charge at a looser `reltol` (`converter-reltol.md`).
