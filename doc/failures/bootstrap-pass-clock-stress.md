# Track clock against the kicked pass gate

## What failed

The first switch_sfdr run at tt_1p20_27 printed peak_vgd_v = 1.98. XPASS_ON had its drain on the pass gate and the track clock on its gate, so it saw the full kicked pass-gate voltage (the input plus about 1 V) while the track clock was low.

## Fix

XPASS_CASCODE, with its gate at VDD, is placed between the pass gate and XPASS_ON, so XPASS_ON never sees more than VDD less a threshold.
