# Trim weight that grew at low common mode

With the input pair's wells on the tail node and the latch PMOS wells at VDD, the trim step measured by `comp_trim` at ss, 1.08 V, -10 C grew from 0.295 mV at 0.5 V common mode to 0.383 mV at 0 V, 30% against a goal of 10%. At 0 V the tail node sits only one gate-source voltage above ground, so XP and XN leave the pair's saturation before they reach the latch threshold, and the pair's integration gain falls while the capacitor imbalance keeps acting. With that first design, a single evaluation from the reset operating point at 0 V common mode also decided a +5 mV input the wrong way.

The pair's wells now sit at VDD, whose body effect lifts the tail node, and the latch PMOS wells sit on their sources, which lowers the voltage that XP and XN must reach. The tail was lengthened from 5 to 6 um to keep the pair nearer weak inversion. The step at that corner now runs from 0.290 mV at 0.5 V to 0.302 mV at 0.25 V and 0.330 mV at 0 V, 13.5% above its value at 0.5 V or 6.3% either side of the mean, and the worst decision time is 49 ns. An 8 um tail brings the rise to 11% but takes the worst decision time to 64 ns. The untrimmed offset still moves with common mode at the ss corner, by up to about 2.5 mV between 0.5 and 0 V for an unlucky sample, which the model takes from the `trimmed_offset_cm_mv` figures.
