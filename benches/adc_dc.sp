lulsar converter, 16 DC inputs from power-up with two resets
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/lulsar_adc.sp
.include $ROOT/benches/step_pacer.sp
.model lulsar_sar_logic d_cosim simulation="$ROOT/build/cosim/lulsar_sar_cosim.so"

* timing
.param tclk=833.333n tconv={12*tclk} tclk0=2.5u
* The first P0 comes on the third rising edge after reset release
.param trel1={tclk0+6.75*tclk}
.param tp0={tclk0+9*tclk}
* A reset in conversion 9 abandons it, and conversions restart ten cycles after its P0
.param tmid={tp0+9*tconv+5.5*tclk} trel2={tp0+9*tconv+7.25*tclk}
.param tshift={-2*tclk}
.param tend={tp0+17*tconv+tshift+0.5*tclk}

* input levels, -0.95 V to 0.95 V in 15 equal steps
.param vstep={1.9/15}
.func lvl(k) {-0.95+k*vstep}
* Each level is applied in the previous conversion, six cycles after its sample
.func tchg(k) {tp0+(k-1)*tconv+8*tclk+(k>9 ? tconv+tshift : 0)}

* supplies, ramped from zero
VVDD vdd_src 0 pwl(0 0 1u {vdd})
RVDD vdd_src vdd 1
VVREF vref_src 0 pwl(0 0 1u {vref})
RVREF vref_src vref 100

* clock and reset
VCLK clk_src 0 pulse(0 {vdd} {tclk0} 2n 2n {tclk/2-2n} {tclk})
RCLK clk_src clk 500
VRST rst_src 0 pwl(0 0 {trel1} 0 {trel1+2n} {vdd} {tmid} {vdd} {tmid+2n} 0 {trel2} 0 {trel2+2n} {vdd})
RRST rst_src rst_n 500

* differential input, 0.5 V common mode
VINP inp_src 0 pwl(0 {0.5+lvl(0)/2}
+ {tchg(1)} {0.5+lvl(0)/2} {tchg(1)+20n} {0.5+lvl(1)/2}
+ {tchg(2)} {0.5+lvl(1)/2} {tchg(2)+20n} {0.5+lvl(2)/2}
+ {tchg(3)} {0.5+lvl(2)/2} {tchg(3)+20n} {0.5+lvl(3)/2}
+ {tchg(4)} {0.5+lvl(3)/2} {tchg(4)+20n} {0.5+lvl(4)/2}
+ {tchg(5)} {0.5+lvl(4)/2} {tchg(5)+20n} {0.5+lvl(5)/2}
+ {tchg(6)} {0.5+lvl(5)/2} {tchg(6)+20n} {0.5+lvl(6)/2}
+ {tchg(7)} {0.5+lvl(6)/2} {tchg(7)+20n} {0.5+lvl(7)/2}
+ {tchg(8)} {0.5+lvl(7)/2} {tchg(8)+20n} {0.5+lvl(8)/2}
+ {tchg(9)} {0.5+lvl(8)/2} {tchg(9)+20n} {0.5+lvl(9)/2}
+ {tchg(10)} {0.5+lvl(9)/2} {tchg(10)+20n} {0.5+lvl(10)/2}
+ {tchg(11)} {0.5+lvl(10)/2} {tchg(11)+20n} {0.5+lvl(11)/2}
+ {tchg(12)} {0.5+lvl(11)/2} {tchg(12)+20n} {0.5+lvl(12)/2}
+ {tchg(13)} {0.5+lvl(12)/2} {tchg(13)+20n} {0.5+lvl(13)/2}
+ {tchg(14)} {0.5+lvl(13)/2} {tchg(14)+20n} {0.5+lvl(14)/2}
+ {tchg(15)} {0.5+lvl(14)/2} {tchg(15)+20n} {0.5+lvl(15)/2})
VINN inn_src 0 pwl(0 {0.5-lvl(0)/2}
+ {tchg(1)} {0.5-lvl(0)/2} {tchg(1)+20n} {0.5-lvl(1)/2}
+ {tchg(2)} {0.5-lvl(1)/2} {tchg(2)+20n} {0.5-lvl(2)/2}
+ {tchg(3)} {0.5-lvl(2)/2} {tchg(3)+20n} {0.5-lvl(3)/2}
+ {tchg(4)} {0.5-lvl(3)/2} {tchg(4)+20n} {0.5-lvl(4)/2}
+ {tchg(5)} {0.5-lvl(4)/2} {tchg(5)+20n} {0.5-lvl(5)/2}
+ {tchg(6)} {0.5-lvl(5)/2} {tchg(6)+20n} {0.5-lvl(6)/2}
+ {tchg(7)} {0.5-lvl(6)/2} {tchg(7)+20n} {0.5-lvl(7)/2}
+ {tchg(8)} {0.5-lvl(7)/2} {tchg(8)+20n} {0.5-lvl(8)/2}
+ {tchg(9)} {0.5-lvl(8)/2} {tchg(9)+20n} {0.5-lvl(9)/2}
+ {tchg(10)} {0.5-lvl(9)/2} {tchg(10)+20n} {0.5-lvl(10)/2}
+ {tchg(11)} {0.5-lvl(10)/2} {tchg(11)+20n} {0.5-lvl(11)/2}
+ {tchg(12)} {0.5-lvl(11)/2} {tchg(12)+20n} {0.5-lvl(12)/2}
+ {tchg(13)} {0.5-lvl(12)/2} {tchg(13)+20n} {0.5-lvl(13)/2}
+ {tchg(14)} {0.5-lvl(13)/2} {tchg(14)+20n} {0.5-lvl(14)/2}
+ {tchg(15)} {0.5-lvl(14)/2} {tchg(15)+20n} {0.5-lvl(15)/2})
RINP inp_src vinp 500
RINN inn_src vinn 500

* trim word 0 through the pins
VTRIM trim_src 0 0
RT5 trim_src trim5 1k
RT4 trim_src trim4 1k
RT3 trim_src trim3 1k
RT2 trim_src trim2 1k
RT1 trim_src trim1 1k
RT0 trim_src trim0 1k

XADC vdd 0 vref vinp vinn clk rst_n trim5 trim4 trim3 trim2 trim1 trim0
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 drdy lulsar_adc

* output loads, one gate input and its wire each, estimates
XL9 dout9 0 cparasitic c=2f
XL8 dout8 0 cparasitic c=2f
XL7 dout7 0 cparasitic c=2f
XL6 dout6 0 cparasitic c=2f
XL5 dout5 0 cparasitic c=2f
XL4 dout4 0 cparasitic c=2f
XL3 dout3 0 cparasitic c=2f
XL2 dout2 0 cparasitic c=2f
XL1 dout1 0 cparasitic c=2f
XL0 dout0 0 cparasitic c=2f
XLR drdy 0 cparasitic c=2f

* step at most 2 ns from 2 ns to 152 ns after each clock fall
* A step that spans a latch's regeneration can send the kit's PSP model to NaN
* (doc/failures/moving-input-timestep.md). Every stop seen fell within 70 ns
* of a fall and the main latch follows the pre-latch's release at 85 to 115 ns,
* so the window covers both, and the rest of the cycle runs at 10 ns.
Xpacer step_pacer delay={tclk0+tclk/2+2n} window=150n period={tclk} fpace=15meg

* Start from zero with uic, since the supplies ramp from zero and an operating
* point would leave the SR latch wherever the solver fell.
.tran 10n {tend} 0 10n uic

.control
set num_threads=1
* Any XSPICE device makes ngspice cut trtol from 7 to 1 for the whole circuit.
* Set it to 2, which takes a sixth fewer steps and gives the same codes at
* typical. At 7 the code of the +0.95 V input changes.
set xtrtol=2
* Take 10 pA as the absolute current tolerance. With the default 1 pA a
* regeneration stalled on "timestep too small" at ff_1p32_70 with the drawn
* arrays (doc/failures/moving-input-timestep.md).
option abstol=1e-11
save v(inp_src) v(inn_src) v(rst_n) v(drdy) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5)
+ v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) i(vvdd) i(vvref) v(vdd_src) v(vref_src)
run

* power over six whole conversions before the second reset
meas tran t_from when v(drdy)=0.6 rise=2
meas tran t_to when v(drdy)=0.6 rise=8
meas tran idd avg i(vvdd) from=$&t_from to=$&t_to
meas tran iref avg i(vvref) from=$&t_from to=$&t_to
meas tran vdd_level avg v(vdd_src) from=$&t_from to=$&t_to
meas tran vref_level avg v(vref_src) from=$&t_from to=$&t_to
let power = -(idd*vdd_level + iref*vref_level)*1e6
echo "power_uw = $&power"

* table for the fit
let vin = v(inp_src)-v(inn_src)
linearize vin v(rst_n) v(drdy) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9)
set wr_singlescale
set wr_vecnames
wrdata adc_dc.txt vin v(rst_n) v(drdy) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9)
.endc
.end
