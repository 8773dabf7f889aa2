# Gate pull-down dragging the boost capacitor

## What failed

With the gate pulled to ground while XTOP_PASS was still on, the capacitor top followed the gate down and the bottom plate went to -0.3 V. The bottom plate pulled the middle of the switch stack through XBOTTOM_INPUT, and the top plate dipped by 12 mV before the switch opened at ff_1p32_70 with a 0.975 V input.

## Fix

XTOP_PASS is now turned off first. XPASS_KICK lifts its gate to about the capacitor top on the rising edge of the hold clock, and only then does XGATE_RELEASE take the gate down.
