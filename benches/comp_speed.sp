* comp_speed: comparator decision time for +-0.6 mV from 0.5 V to 0 V common mode

* supplies
Vsupply vdd_source 0 dc {vdd}
Rsupply vdd_source vdd 1
Vlogic vdd_logic 0 dc {vdd}
Vreference vref_source 0 dc {vref}
Rreference vref_source vref 100

* DAC top plates, every bottom plate at VREF
Xdacp inp vref vref vref vref vref vref vref vref vref vref lulsar_cdac
Xdacn inn vref vref vref vref vref vref vref vref vref vref lulsar_cdac

* inputs: +0.6 mV then -0.6 mV at each common mode, one case per clock cycle
* Each case is set 35 ns into the reset phase before its evaluation, so the
* outputs flip on every decision and the top plates settle for 380 ns.
Vinp inp_source 0 pwl(
+ 0 0.50030 868.000n 0.50030 870.000n 0.49970
+ 1701.334n 0.49970 1703.334n 0.40030 2534.667n 0.40030 2536.667n 0.39970
+ 3368.000n 0.39970 3370.000n 0.30030 4201.334n 0.30030 4203.334n 0.29970
+ 5034.667n 0.29970 5036.667n 0.20030 5868.000n 0.20030 5870.000n 0.19970
+ 6701.334n 0.19970 6703.334n 0.10030 7534.667n 0.10030 7536.667n 0.09970
+ 8368.000n 0.09970 8370.000n 0.00030 9201.334n 0.00030 9203.334n -0.00030) ac 1
Vinn inn_source 0 pwl(
+ 0 0.49970 868.000n 0.49970 870.000n 0.50030
+ 1701.334n 0.50030 1703.334n 0.39970 2534.667n 0.39970 2536.667n 0.40030
+ 3368.000n 0.40030 3370.000n 0.29970 4201.334n 0.29970 4203.334n 0.30030
+ 5034.667n 0.30030 5036.667n 0.19970 5868.000n 0.19970 5870.000n 0.20030
+ 6701.334n 0.20030 6703.334n 0.09970 7534.667n 0.09970 7536.667n 0.10030
+ 8368.000n 0.10030 8370.000n -0.00030 9201.334n -0.00030 9203.334n 0.00030)
Rinp inp_source inp 500
Rinn inn_source inn 500

* sense the comparator input for its capacitance
Vsense inp inp_pin dc 0

* clock: high (reset) until 414.667 ns, then 1.2 MHz with 2 ns edges
Vclock clk_source 0 pulse({vdd} 0 414.667n 2n 2n 414.667n 833.333n)
Rclock clk_source clk 500

* trim word 0
Vtrim trim_source 0 dc 0
Rt5 trim_source t5 1k
Rt4 trim_source t4 1k
Rt3 trim_source t3 1k
Rt2 trim_source t2 1k
Rt1 trim_source t1 1k
Rt0 trim_source t0 1k

Xdut vdd 0 inp_pin inn clk outp outn t5 t4 t3 t2 t1 t0 lulsar_comparator

* logic boundary load, on its own supply
Xloadp bufp outp vdd_logic 0 sg13g2_buf_1
Xloadn bufn outn vdd_logic 0 sg13g2_buf_1
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* start the SR latch with OUTP low, the state the first case must flip
.ic v(outp)=0

.control
set num_threads=1
save v(clk) v(outp) v(outn) i(vsupply) v(inp) i(vsense)
tran 0.5n 10.05u 0 1n

let vdd_value = @vsupply[dc]
let half = vdd_value / 2
let period = 833.333e-9
let window = 410e-9
let failed = 0

* check the defined start before the first edge
meas tran start_p find v(outp) at=400e-9
meas tran start_n find v(outn) at=400e-9
if (start_p > 0.1 * vdd_value) | (start_n < 0.9 * vdd_value)
  echo "SR latch not in its defined start state"
  let failed = 1
end

* time each decision and check its output
let k = 0
let outp_rises = 1
while k < 12
  let edge = k + 1
  let t_clock = -1
  meas tran t_clock when v(clk)=$&half fall=$&edge
  let t_end = t_clock + window
  let t_out = -1
  let level_high = -1
  let level_low = -1
  if outp_rises = 1
    meas tran t_out when v(outp)=$&half rise=1 from=$&t_clock to=$&t_end
    meas tran level_high find v(outp) at=$&t_end
    meas tran level_low find v(outn) at=$&t_end
  else
    meas tran t_out when v(outn)=$&half rise=1 from=$&t_clock to=$&t_end
    meas tran level_high find v(outn) at=$&t_end
    meas tran level_low find v(outp) at=$&t_end
  end
  let t_resolve = (t_out - t_clock) * 1e9
  if (t_clock < 0) | (t_out < 0) | (level_high < 0.9 * vdd_value) | (level_low > 0.1 * vdd_value)
    echo "case $&k: wrong or missing decision"
    let t_resolve = 1e6
    let failed = 1
  end
  echo "t_resolve_ns = $&t_resolve"
  let outp_rises = 1 - outp_rises
  let k = k + 1
end

* energy over the twelve decisions
let t_first = 414.667e-9
let t_last = t_first + 12 * period
meas tran charge integ i(vsupply) from=$&t_first to=$&t_last
let energy = -charge * vdd_value / 12 * 1e12
echo "energy_pj = $&energy"

* input capacitance in reset, at 0.5 V common mode
ac lin 1 1meg 1meg
let input_cap = abs(imag(i(vsense))) / (2 * pi * 1e6 * abs(v(inp))) * 1e15
echo "input_capacitance_ff = $&input_cap"
.endc
.end
