lulsar converter, a near-full-scale sine from power-up, six conversions unless set
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/lulsar_adc.sp
.model lulsar_sar_logic d_cosim simulation="$ROOT/build/cosim/lulsar_sar_cosim.so"

* timing
.param tclk=833.333n tconv={12*tclk} tclk0=2.5u
* The first P0 comes on the third rising edge after reset release
.param trel1={tclk0+6.75*tclk}
.param tp0={tclk0+9*tclk}
* A configuration's corner params can set conversions, fin, phase, tmax and
* xtrtol, since signoff repeats them after the deck.
.param conversions=6
.param tend={tp0+conversions*tconv+0.75*tclk}
.csparam conversions={conversions}

* sine frequency and phase of VINP in degrees, VINN opposite
.param fin=45k phase=270

* supplies, ramped from zero
VVDD vdd_src 0 pwl(0 0 1u {vdd})
RVDD vdd_src vdd 1
VVREF vref_src 0 pwl(0 0 1u {vref})
RVREF vref_src vref 100

* clock and reset
VCLK clk_src 0 pulse(0 {vdd} {tclk0} 2n 2n {tclk/2-2n} {tclk})
RCLK clk_src clk 500
VRST rst_src 0 pwl(0 0 {trel1} 0 {trel1+2n} {vdd})
RRST rst_src rst_n 500

* differential sine, 1.9 Vpp, 0.5 V common mode
* With the default frequency and phase the six samples alternate in sign from
* +0.94 V and -0.94 V down to -0.15 V.
VINP inp_src 0 sin(0.5 0.475 {fin} 0 0 {phase})
VINN inn_src 0 sin(0.5 0.475 {fin} 0 0 {phase+180})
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

* solver settings
* A plain step limit over the whole run, 2 ns unless the corner sets tmax, with
* the trtol and current tolerance of adc_dc. A moving input needs a shorter
* step in the decisions than the DC decks' 2 ns, and the record at
* tt_1p20_27 sets 0.5 ns (doc/failures/moving-input-timestep.md). With the
* default 1 pA of absolute current tolerance the run stopped with "timestep
* too small" during a regeneration at ss_1p08_m10. xtrtol, where above 0,
* replaces the trtol of 1 that ngspice forces on a deck with XSPICE devices.
.param tmax=2n xtrtol=2
.csparam xtrtol_value={xtrtol}

* Start from zero with uic, since the supplies ramp from zero and an operating
* point would leave the SR latch wherever the solver fell.
.tran 10n {tend} 0 {tmax} uic

.control
set num_threads=1
if xtrtol_value gt 0
  set xtrtol = $&xtrtol_value
end
option abstol=1e-11
save v(inp_src) v(inn_src) v(drdy) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5)
+ v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(vdd)
run
rusage time traniter tranpoints

let tclk = 833.333e-9
let tconv = 12 * tclk
let tp0 = 2.5e-6 + 9 * tclk
let end_time = time[length(time) - 1]
let half = v(vdd)[length(time) - 1] / 2
let vin = v(inp_src) - v(inn_src)
let completed = 0

* read each code in the middle of its DRDY cycle
* Every conversion asked for gets a row in sine_codes.txt: number, 1 if it
* completed, code and sampled input.
echo "" > sine_codes.txt
let k = 1
while k le conversions
  let t_sample = tp0 + (k - 1) * tconv + 2 * tclk
  let t_read = tp0 + k * tconv + tclk / 2
  let t_drdy = t_read - tclk
  if t_read gt end_time
    echo "conversion $&k: not completed, the transient stopped at $&end_time s"
    echo "$&k 0 0 0" >> sine_codes.txt
  else
    meas tran drdy_level find v(drdy) at=$&t_read
    meas tran drdy_before find v(drdy) at=$&t_drdy
    meas tran input_v find vin at=$&t_sample
    let code = 0
    let weight = 512
    foreach bit 9 8 7 6 5 4 3 2 1 0
      meas tran bit_level find v(dout{$bit}) at=$&t_read
      if bit_level gt half
        let code = code + weight
      end
      let weight = weight / 2
    end
    let expected = (input_v + 1) / 2 * 1024 - 0.5
    if (drdy_level gt half) & (drdy_before lt half)
      echo "conversion $&k: completed"
      let completed = completed + 1
      echo "$&k 1 $&code $&input_v" >> sine_codes.txt
    else
      echo "conversion $&k: no DRDY pulse"
      echo "$&k 0 $&code $&input_v" >> sine_codes.txt
    end
    echo "sampled_input_v = $&input_v"
    echo "code = $&code"
    echo "expected_code = $&expected"
  end
  let k = k + 1
end
echo "completed_conversions = $&completed"
.endc
.end
