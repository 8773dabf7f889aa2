# Switch out of hold in the model's capacitance run

The model bench measures each array capacitor and the top-plate parasitic by a one-point `.ac` on the operating point of the converter in hold. In the first CI run with the model, 14 of 90 model runs stopped at this step, 13 of them at ss_1p08_m10: the bench found the switch's gate at 0.34 to 0.59 V and its pass gate near 0 V, where hold has the gate at 0 V and the pass gate at the boost capacitor's top.

## Cause

In hold the switch's pass gate and gate form a latch: XPASS_OFF holds the pass gate high while the gate is low, and a low pass gate turns XTOP_PASS on, which lifts the gate against the weak cascoded pull-down. The converter enters hold through the turn-off kick (XPASS_KICK), which always sets the first state. An operating point has no kick, and the `.nodeset` values only steer the first Newton iterations, so the solver settled in either state. The design itself was never in question: every transient bench enters hold through the kick.

## Fix

The capacitance deck ties each pass gate to its boost capacitor's top through a 1 MH inductor. At DC that is a short, which leaves the hold state as the only solution, and at the 1 MHz of the measurement it is about 6 Tohm. The failing run (tt_1p20_27 sample 13, gate 0.59 V) lands in hold with the tie (gate 0.25 uV, pass gate 1.2 V). The bench still checks the state and stops if either switch is not in hold.
