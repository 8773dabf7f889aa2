# Systematic offset from an unequal trim bank

The first trim bank put the sign bit T5 on XP as one 32-finger device, and bits T4 to T0 with a one-unit dummy on XN as six devices of 1 to 16 fingers. Both nodes carried 32 depleted units at word 0, yet the comparator without mismatch showed +0.5 mV of offset at 0.5 V common mode, because devices of different finger counts do not present the same capacitance.

XP now carries the same six devices as XN, all tied to T5. The offset without mismatch fell to +0.05 mV at 0.5 V common mode.
