# Gate-to-output stress at the start of track

## What failed

With the bottom plate taken from VIN, the gate rose to VIN plus the boost while the top plate still held the previous sample. With the top plate at 0 V and the input at 1 V, XSWITCH_OUT saw 1.47 V from gate to drain at ff_1p32_70, above the 1.45 V limit.

## Fix

XBOTTOM_INPUT now takes the bottom plate from the middle of the switch stack, which sits between the input and the top plate while the array charges. The same case now peaks at 1.34 V.
