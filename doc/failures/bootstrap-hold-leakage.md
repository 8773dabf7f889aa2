# Hold leakage above its budget

## What is missed

The budget for the switch is 0.4 nA at ff, 70 C with 1 V across it in hold. The switch pair (two 5 um devices in series) leaks 1.41 nA with VOUT at 1 V and VIN at 0 V, and 1.19 nA the other way round, measured at ff_1p32_70 in a short transient of the held switch.

## Cause

An sg13_lv NMOS at ff and 70 C leaks about 0.89 nA per um of width at zero gate-source voltage and 1 V drain-source voltage, and longer channels leak more, not less (1u/0.5u leaks 6.7 nA). The track time constant of at most 10 ns at ss_1p08_m10 and a 0.975 V input needs about 2.5 um of single-device width, which at that rate leaks about 2.2 nA. Two devices in series, each twice as wide, bring this to 1.2 to 1.4 nA. Scaled from stacks of 1 um devices (0.21 nA for two, 0.12 nA for three), a third device in series would save less than 15% more.

## Status

Not fixed. With 1.41 nA the top plate droops by about 1.6 mV (0.8 LSB) over an 8.3 us conversion in the worst case of ff, 70 C and 1 V across. A narrower switch trades this for a longer track time constant: with 4 um devices the leakage is 1.11 nA and the time constant at ss_1p08_m10 is 11.2 ns. Holding the gate 0.1 V below ground in hold cuts the leakage of a single device by ten times, but needs a negative level that this cell does not have.
