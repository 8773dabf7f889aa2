# d_cosim load failure does not stop ngspice

When the smoke deck pointed at a library that did not exist, ngspice printed "Cannot open shared library" and "d_cosim failed to load simulation binary", then ran the whole transient and exited 0 with every logic output held at 0. The smoke test therefore fails on either message in the ngspice log, and also requires SAMPLE to toggle.

The library path in `.model ... d_cosim simulation=` is resolved against the working directory, so the smoke deck is run from the project root.

Note also that d_cosim drives every output to 0 until the logic first runs, which is about 1.5 ns after time zero in the smoke deck. COMPCLK is therefore low for that moment although the logic holds it high in reset. A deck that starts a comparator at time zero should let this settle before it judges anything.
