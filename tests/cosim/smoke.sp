lulsar SAR logic cosim smoke test

.param vdd=1.2
.param tclk={1/1.2e6}

* Clock and reset
vclk clk_src 0 pulse(0 {vdd} {tclk/2} 2n 2n {tclk/2-2n} {tclk})
rclk clk_src clk 500
vrst rst_src 0 pwl(0 0 2u 0 2.002u {vdd} 29.25u {vdd} 29.252u 0 31.5u 0 31.502u {vdd})
rrst rst_src rst_n 500

* Differential input, stepped during each track
vin vin 0 pwl(0 0.3 13.75u 0.3 13.752u -0.62 23.75u -0.62 23.752u 0.05
+ 33.75u 0.05 33.752u 0.9 43.75u 0.9 43.752u -0.95)

* Logic under test
* The node lists follow the wrapper's vectors, most significant bit first.
.model sar_logic d_cosim simulation="build/cosim/lulsar_sar_cosim.so"
asar [d_rst_n d_outn d_outp d_clk]
+ [d_drdy d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0
+  d_dacn8 d_dacn7 d_dacn6 d_dacn5 d_dacn4 d_dacn3 d_dacn2 d_dacn1 d_dacn0
+  d_dacp8 d_dacp7 d_dacp6 d_dacp5 d_dacp4 d_dacp3 d_dacp2 d_dacp1 d_dacp0
+  d_compclk d_sample] sar_logic

* Bridges
.model to_digital adc_bridge(in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=0.1n fall_delay=0.1n)
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.5n t_fall=0.5n)
ain [clk rst_n outp outn] [d_clk d_rst_n d_outp d_outn] to_digital
aout [d_drdy d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0
+  d_dacn8 d_dacn7 d_dacn6 d_dacn5 d_dacn4 d_dacn3 d_dacn2 d_dacn1 d_dacn0
+  d_dacp8 d_dacp7 d_dacp6 d_dacp5 d_dacp4 d_dacp3 d_dacp2 d_dacp1 d_dacp0
+  d_compclk d_sample]
+ [drdy dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
+  dacn8 dacn7 dacn6 dacn5 dacn4 dacn3 dacn2 dacn1 dacn0
+  dacp8 dacp7 dacp6 dacp5 dacp4 dacp3 dacp2 dacp1 dacp0
+  compclk sample] to_analog

* Ideal comparator stand-in
* The residue is what an ideal monotonic DAC with VREF = 1 V leaves between
* the top plates. It is latched when COMPCLK falls and held through reset,
* as the SR latch does, so a missing evaluation leaves a stale decision.
bresidue residue 0 v = v(vin) - (
+ 256*(v(dacp8)-v(dacn8)) + 128*(v(dacp7)-v(dacn7)) + 64*(v(dacp6)-v(dacn6))
+ + 32*(v(dacp5)-v(dacn5)) + 16*(v(dacp4)-v(dacn4)) + 8*(v(dacp3)-v(dacn3))
+ + 4*(v(dacp2)-v(dacn2)) + 2*(v(dacp1)-v(dacn1)) + (v(dacp0)-v(dacn0))) / (512*{vdd})
.model sign adc_bridge(in_low=0 in_high=0 rise_delay=0.1n fall_delay=0.1n)
.model invert d_inverter(rise_delay=0.1n fall_delay=0.1n)
.model latch d_dff(clk_delay=20n set_delay=1n reset_delay=1n ic=0 rise_delay=0.1n fall_delay=0.1n)
aresidue [residue] [d_above] sign
acompclk [compclk] [d_compclk_in] to_digital
aevaluate d_compclk_in d_evaluate invert
alatch d_above d_evaluate NULL NULL d_latchp d_latchn latch
acomp [d_latchp d_latchn] [outp outn] to_analog

.control
set num_threads=1
tran 2n 56u 0 10n
set wr_singlescale
set wr_vecnames
wrdata build/cosim/smoke.txt v(clk) v(rst_n) v(vin) v(outp) v(outn) v(sample) v(compclk) v(drdy)
+ v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
+ v(dacp8) v(dacp7) v(dacp6) v(dacp5) v(dacp4) v(dacp3) v(dacp2) v(dacp1) v(dacp0)
+ v(dacn8) v(dacn7) v(dacn6) v(dacn5) v(dacn4) v(dacn3) v(dacn2) v(dacn1) v(dacn0)
quit
.endc

.end
