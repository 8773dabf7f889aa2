# Converter codes wrong with a loose relative tolerance

The whole-converter deck `adc_dc` takes about 12 CPU-minutes at typical with `reltol=1e-4`, against a budget of 6. A run of the same netlist with `reltol=1e-3` took 5.5 minutes but gave codes up to 32 LSB from the ideal ones, where the run at `reltol=1e-4` stayed within 3 LSB. The loose tolerance lets the integration lose charge on the floating top plates of the two 7.2 pF arrays, and a charge error of a few millivolts turns a decision of the upper bits.

The deck therefore keeps the project's `reltol=1e-4`. A profile of 30 us of the converter shows 87% of the time in device evaluation (about 400 PSP transistors), so fewer transistors, not a looser tolerance, is what can shorten the run. The output loads of the deck are one gate each, taken as 2 fF of estimated gate and wire capacitance, which saved 7%.
