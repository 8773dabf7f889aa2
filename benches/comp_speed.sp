comp_speed: comparator decision time 0.6 mV either side of its threshold, 0.5 V to 0 V common mode
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies
Vsupply vdd_source 0 dc {vdd}
Rsupply vdd_source vdd 1
Vlogic vdd_logic 0 dc {vdd}
Vreference vref_source 0 dc {vref}
Rreference vref_source vref 100

* inputs, set before each transient
Vinp inp_source 0 dc 0.5 ac 1
Rinp inp_source inp 500
Vinn inn_source 0 dc 0.5
Rinn inn_source inn 500

* DAC top-plate load: the array's MIM area as 8 units of 24 x 24 um a side, and
* the 91.4 fF of top-plate parasitic that cdac_weights extracts from the drawn array
Xloadp0 inp vref cap_cmim w=24u l=24u
Xloadp1 inp vref cap_cmim w=24u l=24u
Xloadp2 inp vref cap_cmim w=24u l=24u
Xloadp3 inp vref cap_cmim w=24u l=24u
Xloadp4 inp vref cap_cmim w=24u l=24u
Xloadp5 inp vref cap_cmim w=24u l=24u
Xloadp6 inp vref cap_cmim w=24u l=24u
Xloadp7 inp vref cap_cmim w=24u l=24u
Xwirep inp 0 cparasitic c=91.4f
Xloadn0 inn vref cap_cmim w=24u l=24u
Xloadn1 inn vref cap_cmim w=24u l=24u
Xloadn2 inn vref cap_cmim w=24u l=24u
Xloadn3 inn vref cap_cmim w=24u l=24u
Xloadn4 inn vref cap_cmim w=24u l=24u
Xloadn5 inn vref cap_cmim w=24u l=24u
Xloadn6 inn vref cap_cmim w=24u l=24u
Xloadn7 inn vref cap_cmim w=24u l=24u
Xwiren inn 0 cparasitic c=91.4f

* sense the comparator input for its capacitance
Vsense inp inp_pin dc 0

* clock: reset until 5 ns, then 1.2 MHz with 2 ns edges
Vclock clk_source 0 pulse({vdd} 0 5n 2n 2n 414.667n 833.333n)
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

* SR latch preset
* The switches hold OUTP and OUTN at the preset levels for the operating point
* and open within the first nanosecond, so every transient starts the latch in
* a known state, like .ic, but one that the control block can choose.
Vpresetp presetp 0 dc 0
Vpresetn presetn 0 dc {vdd}
Vpreset_gate preset_gate 0 pwl(0 1 1n 0)
Spresetp outp presetp preset_gate 0 preset_switch
Spresetn outn presetn preset_gate 0 preset_switch
.model preset_switch sw vt=0.5 vh=0.1 ron=100 roff=1e12

.control
set num_threads=1

* Run every decision at reltol 2e-5, because the project's 1e-4 leaves up to
* 0.6 mV of numerical offset at 0 V common mode. Each transient starts from
* the reset operating point, reached by gmin stepping as in comp_trim.
option noinit noopiter reltol=2e-5

let vdd_value = @vsupply[dc]
let half = vdd_value / 2
let common_modes = vector(6)
let common_modes[0] = 0.5
let common_modes[1] = 0.4
let common_modes[2] = 0.3
let common_modes[3] = 0.2
let common_modes[4] = 0.1
let common_modes[5] = 0
let overdrive = 0.6e-3
let resolution = 0.05e-3
let search_limit = 50e-3

* space the first search's probes 1 mV apart, and later ones by the largest
* binary fraction of that within the resolution
let first_spacing = 1e-3
let fine_spacing = first_spacing
while fine_spacing gt resolution
  let fine_spacing = fine_spacing / 2
end

* End each search decision 5 ns after SET or CLEAR rises, and fail one that
* has neither by 300 ns, within the 417 ns that the converter gives one. At
* ss, 1.08 V and -10 C an input within 0.1 mV of the threshold takes more
* than 120 ns.
let decision_stop = 300e-9
let settle = 5e-9
let cycle_start = 5e-9
let cycle_stop = 5e-9 + 833.333e-9
let window = 410e-9

* Keep the step at 1 ns. With 20 ns steps the solver flipped the idle SR
* latch at ss_1p08_m10 some 25 ns before the decision, which read as fast,
* and with 2 ns steps the pre-latch margin there moved by up to 0.8 tau.
* Leave out the converter decks' rshunt as well. The tail node floats on
* leakage in reset, and 1 Tohm to ground pulls it from 0.49 V to 0.25 V at
* ss_1p08_m10, which slows the decision by 2.6 ns.
let max_step = 1e-9

let times = vector(12)
let thresholds = vector(6)
let energy_sum = 0
let energy_count = 0
let vsd_xp = vector(2) * 0 + 1e6
let guess = 0
let decisions = 0

let k = 0
while k lt 6
  let cm = common_modes[k]

  * Probe the last threshold, step away from it, doubling the spacing, until
  * the decision changes, then bisect. Every probe lies on the fine grid about
  * the last threshold, so a common mode whose threshold moves by less than
  * one fine spacing costs two decisions.
  if k = 0
    let spacing = first_spacing
  else
    let spacing = fine_spacing
  end
  let diff = guess
  let low_known = 0
  let high_known = 0
  let searching = 1
  let search_failed = 0
  while searching = 1
    if abs(diff) gt search_limit
      echo "common mode $&cm V: no threshold within 50 mV"
      let search_failed = 1
      break
    end

    * Decide once from reset with OUTP preset low, and run on until the SR
    * latch has settled. Note that delete all drops the save list as well, so
    * every transient names its own vectors.
    let vp = cm + diff / 2
    let vn = cm - diff / 2
    alter vinp dc = $&vp
    alter vinn dc = $&vn
    alter vpresetp dc = 0
    alter vpresetn dc = $&vdd_value
    delete all
    save v(outp) v(outn) v(xdut.set) v(xdut.clear)
    stop when v(xdut.set) > $&half
    stop when v(xdut.clear) > $&half
    tran 1n $&decision_stop 0 $&max_step
    set run = $curplot
    setplot const
    let decided_at = {$run}.time[length({$run}.time) - 1]
    let settle_stop = decided_at + settle
    delete all
    if decided_at lt 0.99 * decision_stop
      stop when time > $&settle_stop
      resume
      delete all
      setplot const
    end
    let last = length({$run}.time) - 1
    let end_time = {$run}.time[last]
    let out_p = {$run}.v(outp)[last]
    let out_n = {$run}.v(outn)[last]
    let set_level = {$run}.v(xdut.set)[last]
    let clear_level = {$run}.v(xdut.clear)[last]
    destroy $run
    let decisions = decisions + 1
    let positive = (out_p gt 0.8 * vdd_value) & (out_n lt 0.2 * vdd_value)
    let positive = positive & (set_level gt 0.8 * vdd_value) & (clear_level lt 0.2 * vdd_value)
    let negative = (out_n gt 0.8 * vdd_value) & (out_p lt 0.2 * vdd_value)
    let negative = negative & (clear_level gt 0.8 * vdd_value) & (set_level lt 0.2 * vdd_value)
    if (end_time lt settle_stop) | (positive = negative)
      echo "common mode $&cm V: no clean decision at $&diff V (OUTP $&out_p V, OUTN $&out_n V, SET $&set_level V, CLEAR $&clear_level V)"
      let search_failed = 1
      break
    end

    * step on until both sides are known, then halve the bracket
    if positive
      let high = diff
      let high_known = 1
    else
      let low = diff
      let low_known = 1
    end
    if low_known = 0
      let diff = high - spacing
      let spacing = 2 * spacing
    else
      if high_known = 0
        let diff = low + spacing
        let spacing = 2 * spacing
      else
        if high - low le resolution
          let searching = 0
        else
          let diff = (low + high) / 2
        end
      end
    end
  end

  if search_failed
    let threshold = 1e6
    let thresholds[k] = 1e6
  else
    let threshold = (low + high) / 2
    let guess = threshold
    let thresholds[k] = threshold * 1e3
  end
  let threshold_mv = thresholds[k]
  echo "common mode $&cm V: threshold $&threshold_mv mV after $&decisions decisions"

  * time one whole clock cycle either side of the threshold
  let side = 0
  while side lt 2
    let slot = 2 * k + side
    let times[slot] = 1e6
    if search_failed = 0
      if side = 0
        let diff = threshold + overdrive
        let preset_p = 0
      else
        let diff = threshold - overdrive
        let preset_p = vdd_value
      end
      let preset_n = vdd_value - preset_p
      let vp = cm + diff / 2
      let vn = cm - diff / 2
      alter vinp dc = $&vp
      alter vinn dc = $&vn
      alter vpresetp dc = $&preset_p
      alter vpresetn dc = $&preset_n
      delete all
      save v(clk) v(outp) v(outn) i(vsupply) v(xdut.tail) v(xdut.xp) v(xdut.xn) v(xdut.pre_enable)
      tran 1n $&cycle_stop 0 $&max_step
      set run = $curplot

      * find the clock fall and the levels around the evaluation
      meas tran t_clock when v(clk)=$&half fall=1
      let t_read = t_clock + window
      if side = 0
        meas tran start_high find v(outn) at=$&t_clock
        meas tran start_low find v(outp) at=$&t_clock
        meas tran end_high find v(outp) at=$&t_read
        meas tran end_low find v(outn) at=$&t_read
      else
        meas tran start_high find v(outp) at=$&t_clock
        meas tran start_low find v(outn) at=$&t_clock
        meas tran end_high find v(outn) at=$&t_read
        meas tran end_low find v(outp) at=$&t_read
      end
      let clean = (start_high gt 0.9 * vdd_value) & (start_low lt 0.1 * vdd_value)
      let clean = clean & (end_high gt 0.9 * vdd_value) & (end_low lt 0.1 * vdd_value)

      * time the rising output, which must cross VDD/2 when the levels are clean
      if clean
        if side = 0
          meas tran t_out when v(outp)=$&half rise=1 from=$&t_clock to=$&t_read
        else
          meas tran t_out when v(outn)=$&half rise=1 from=$&t_clock to=$&t_read
        end
        let resolve_ns = (t_out - t_clock) * 1e9
      else
        echo "common mode $&cm V, side $&side: wrong or missing decision"
        let resolve_ns = 1e6
      end

      * energy of the whole cycle, leakage included
      meas tran charge integ i(vsupply) from=$&cycle_start to=$&cycle_stop

      * Take the onset as the first time XP and XN part by 50 mV after the
      * clock falls, when the pre-latch has taken hold, and read the smaller
      * of the pair's two source-drain voltages there.
      if clean & (cm = 0)
        let spread = abs(v(xdut.xp) - v(xdut.xn))
        meas tran t_onset when spread=0.05 rise=1 from=$&t_clock to=$&t_read
        let pair = v(xdut.tail) - v(xdut.xp)
        meas tran vsd_p find pair at=$&t_onset
        let pair = v(xdut.tail) - v(xdut.xn)
        meas tran vsd_n find pair at=$&t_onset
      end

      * keep the pre-latch's nodes for lulsar.prelatch
      if clean
        set prelatch_file = prelatch_$&slot
        wrdata $prelatch_file v(clk) v(xdut.xp) v(xdut.xn) v(xdut.pre_enable)
      end

      * keep the figures in the constant plot
      setplot const
      let times[slot] = {$run}.resolve_ns
      let energy_sum = energy_sum - {$run}.charge * vdd_value
      let energy_count = energy_count + 1
      let was_clean = {$run}.clean
      if was_clean & (cm = 0)
        let vsd_xp[side] = min({$run}.vsd_p, {$run}.vsd_n)
      end
      destroy $run
    end
    let side = side + 1
  end
  let k = k + 1
end
echo "$&decisions threshold decisions"

* report the decision times, +0.6 mV then -0.6 mV at each common mode
let slot = 0
while slot lt 12
  let t_resolve = times[slot]
  echo "t_resolve_ns = $&t_resolve"
  let slot = slot + 1
end
let k = 0
while k lt 6
  let threshold_mv = thresholds[k]
  echo "threshold_mv = $&threshold_mv"
  let k = k + 1
end

* report the pair at the pre-latch onset, 0 V common mode, +0.6 mV then -0.6 mV
let side = 0
while side lt 2
  let vsd = vsd_xp[side]
  echo "pair_vsd_onset_v = $&vsd"
  let side = side + 1
end

if energy_count gt 0
  let energy = energy_sum / energy_count * 1e12
  echo "energy_pj = $&energy"
end

* input capacitance in reset, at 0.5 V common mode
alter vinp dc = 0.5
alter vinn dc = 0.5
delete all
save v(inp) i(vsense)
ac lin 1 1meg 1meg
let input_cap = abs(imag(i(vsense))) / (2 * pi * 1e6 * abs(v(inp))) * 1e15
echo "input_capacitance_ff = $&input_cap"
.endc
.end
