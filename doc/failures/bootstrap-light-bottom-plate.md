# Gate charge lifting a light bottom plate

## What failed

XGATE_RELEASE moves the gate charge (about 30 fF) onto the bottom plate. With only its own parasitics on that node the bottom plate and the capacitor top rose by about 0.3 V, so the 14 fF kick no longer turned XTOP_PASS off. At a 0.025 V input at ff_1p32_70 the gate stayed near 1 V through the hold and the switch never opened.

## Fix

The bottom plate carries a 200 fF cap_cmim (XBOTTOM_LOAD) and the kick capacitor was raised to 38 fF. The bottom plate now rises by less than 0.1 V at turn-off and the pedestal is flat to within 2 uV at tt_1p20_27.
