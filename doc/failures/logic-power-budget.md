# Logic power over its budget

The plan gives the SAR logic 3.0 uW at 1.2 MHz. The routed logic takes 3.75 uW at the typical library, 1.2 V, with the activity of 20 simulated conversions (`flow/run_flow.py`, all 605 pins annotated). The limit is the converter's total of 12 uW, which the logic and the analog blocks together meet with room to spare.

The result register DOUT loads once a conversion, and it is now clocked through the kit's clock gate sg13g2_lgcp_1. Without the gate the same flow reported 4.17 uW, so the gate saves 0.42 uW. DACP and DACN change in ten of the twelve cycles, so one gate for them would pass nearly every edge and save about 0.19 uW, roughly what a gate and its clock buffers cost. They are left on the free-running clock.

What remains is the clock tree and the 38 flip-flops, which cost about 42 nW each at 1.2 MHz, and the ten hold buffers that the fast corner needs. Per-bit gating of DACP and DACN (each bit loads once a conversion) would move the figure towards the budget at the cost of 18 gates, and is left for a later revision.
