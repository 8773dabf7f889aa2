# Trim pins that carried the latch's charge

## What was missed

In the first cut the drains and sources of the trim capacitors were the TRIM pins themselves. Every evaluation moves XP and XN from ground to the supply, and the charge that this pushes through the trim capacitors flowed through whatever drove the pins. The offset therefore depended on the driver's impedance, which is 1 kohm in every bench but may be a fuse latch or a long wire on the chip.

`comp_trim` was run at tt_1p20_27 on samples 1 and 2 with the pins driven through 1 kohm and then through 20 kohm. The untrimmed offset moved by 0.05 mV, and the residual offsets over supply and temperature moved by up to 0.21 mV (sample 2 at 1.32 V and -10 C, -0.46 mV with 1 kohm and -0.25 mV with 20 kohm), against 0.1 mV allowed.

## Fix

Each trim bit now drives a minimum inverter on the comparator's own VDD and VSS, and the inverter's output drives the trim capacitors. The pins load nothing but the inverter gates. Because the drivers invert, the five magnitude bits now sit on XP and the sign bit on XN, so that a positive word still raises the offset, and the dummy unit on XP is tied to VDD to match the sign bit's units at word 0.

The same run with the buffered bank gave identical untrimmed offsets, trim words and residual offsets with 1 kohm and 20 kohm (samples 1 and 2, every one of the nine supply and temperature points within 0.0001 mV).
