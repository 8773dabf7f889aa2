# Bootstrap gate released by a VDD-level clock

## What failed

The boosted gate was first pulled onto the capacitor bottom plate through an NMOS whose gate was a 0 to VDD clock. With the input near 1 V that device has almost no gate drive (VDD minus the bottom-plate voltage), so the gate hardly moved. The switch was turned off later by the bottom-plate reset, which pulled the input through XBOTTOM_INPUT and left a pedestal from -0.7 mV to -6.9 mV across the input range at ff_1p32_70.

## Fix

The release device (XGATE_RELEASE) is now driven by the pass gate, which is lifted by XPASS_KICK at the start of hold and therefore sits near the capacitor top whatever the input.
