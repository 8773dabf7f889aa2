switch_sfdr: bootstrapped switches sampling a 1.9 Vpp sine onto the DAC arrays

* supply, ramped from zero with SAMPLE low
Vsupply vdd_source 0 pwl(0 0 1u {vdd})
Rsupply vdd_source vdd 1

* reference on every bottom plate
Vreference vref_source 0 {vref}
Rreference vref_source vref 100

* input, 29 cycles in 64 samples, 0.475 V peak on each side
Vinp inp_source 0 sin(0.5 0.475 45.3125k 0 0 0)
Rinp inp_source inp 500
Vinn inn_source 0 sin(0.5 0.475 45.3125k 0 0 180)
Rinn inn_source inn 500

* SAMPLE as the logic drives it, 1.667 us of track every 10 us
Vsample sample_source 0 pulse(0 {vdd} 3u 2n 2n 1.6647u 10u)
Rsample sample_source sample 500

* switches and their arrays
Xbootp vdd 0 inp topp sample lulsar_bootstrap
Xbootn vdd 0 inn topn sample lulsar_bootstrap
Xdacp topp vref vref vref vref vref vref vref vref vref vref lulsar_cdac
Xdacn topn vref vref vref vref vref vref vref vref vref vref lulsar_cdac

.control
set num_threads=1
define stress(x, y) vecmax(abs(x - y))

* keep the outputs and every node of the switches
save v(topp) v(topn) v(inp) v(inn) v(vdd) v(vdd_source) i(vsupply)
foreach side p n
  save v(xboot{$side}.gate) v(xboot{$side}.boost_top) v(xboot{$side}.boost_bottom)
  save v(xboot{$side}.pass_gate) v(xboot{$side}.pass_low) v(xboot{$side}.cascode) v(xboot{$side}.mid)
  save v(xboot{$side}.track) v(xboot{$side}.hold_late)
end

tran 1n 646u 0 10n uic

* record one held sample 1 us into each hold, skipping the first conversion
let held = v(topp) - v(topn)
let count = 0
let k = 1
while k <= 64
  let at_time = 5.667e-6 + k * 10e-6
  let sample_value = 1e99
  meas tran sample_value find held at=$&at_time
  if sample_value > 1e98
    echo "switch_sfdr: sample $&k could not be measured"
    quit 1
  end
  if k = 1
    echo "$&sample_value" > held_samples.txt
  else
    echo "$&sample_value" >> held_samples.txt
  end
  let count = count + 1
  let k = k + 1
end
echo "switch_sfdr: wrote $&count held samples"

* find the worst device voltages over the run
* Junctions are judged from 2 us on, because the wells on the capacitor top
* charge through their diodes while the supply ramps.
let running = time ge 2e-6
define forward(x) vecmax(x * running - 1 + running)
let peak_vgs_v = 0
let peak_vgd_v = 0
let peak_vds_v = 0
let peak_junction_forward_v = -1
let supply = v(vdd)
foreach side p n
  let gate = v(xboot{$side}.gate)
  let top = v(xboot{$side}.boost_top)
  let bottom = v(xboot{$side}.boost_bottom)
  let pass = v(xboot{$side}.pass_gate)
  let pass_low = v(xboot{$side}.pass_low)
  let cascode = v(xboot{$side}.cascode)
  let mid = v(xboot{$side}.mid)
  let track = v(xboot{$side}.track)
  let late = v(xboot{$side}.hold_late)
  let input = v(in{$side})
  let output = v(top{$side})
  let ground = 0 * supply

  * switch pair
  let peak_vgs_v = max(peak_vgs_v, stress(gate, input))
  let peak_vgd_v = max(peak_vgd_v, stress(gate, mid))
  let peak_vds_v = max(peak_vds_v, stress(mid, input))
  let peak_vgs_v = max(peak_vgs_v, stress(gate, mid))
  let peak_vgd_v = max(peak_vgd_v, stress(gate, output))
  let peak_vds_v = max(peak_vds_v, stress(output, mid))

  * capacitor charge
  let peak_vgs_v = max(peak_vgs_v, stress(gate, top))
  let peak_vgd_v = max(peak_vgd_v, stress(gate, supply))
  let peak_vds_v = max(peak_vds_v, stress(supply, top))
  let peak_vgs_v = max(peak_vgs_v, stress(late, ground))
  let peak_vgd_v = max(peak_vgd_v, stress(late, bottom))
  let peak_vds_v = max(peak_vds_v, stress(bottom, ground))

  * gate drive
  let peak_vgs_v = max(peak_vgs_v, stress(pass, top))
  let peak_vgd_v = max(peak_vgd_v, stress(pass, gate))
  let peak_vds_v = max(peak_vds_v, stress(gate, top))
  let peak_vgs_v = max(peak_vgs_v, stress(gate, bottom))
  let peak_vgd_v = max(peak_vgd_v, stress(gate, mid))
  let peak_vds_v = max(peak_vds_v, stress(mid, bottom))
  let peak_vgs_v = max(peak_vgs_v, stress(supply, pass_low))
  let peak_vgd_v = max(peak_vgd_v, stress(supply, pass))
  let peak_vds_v = max(peak_vds_v, stress(pass, pass_low))
  let peak_vgs_v = max(peak_vgs_v, stress(track, bottom))
  let peak_vgd_v = max(peak_vgd_v, stress(track, pass_low))
  let peak_vds_v = max(peak_vds_v, stress(pass_low, bottom))
  let peak_vgs_v = max(peak_vgs_v, stress(gate, top))
  let peak_vgd_v = max(peak_vgd_v, stress(gate, pass))
  let peak_vds_v = max(peak_vds_v, stress(pass, top))
  let peak_vgs_v = max(peak_vgs_v, stress(gate, bottom))
  let peak_vgd_v = max(peak_vgd_v, stress(gate, pass))
  let peak_vds_v = max(peak_vds_v, stress(pass, bottom))
  let peak_vgs_v = max(peak_vgs_v, stress(pass, bottom))
  let peak_vgd_v = max(peak_vgd_v, stress(pass, gate))
  let peak_vds_v = max(peak_vds_v, stress(gate, bottom))

  * cascoded pull-down
  let peak_vgs_v = max(peak_vgs_v, stress(supply, cascode))
  let peak_vgd_v = max(peak_vgd_v, stress(supply, gate))
  let peak_vds_v = max(peak_vds_v, stress(gate, cascode))
  let peak_vgs_v = max(peak_vgs_v, stress(late, ground))
  let peak_vgd_v = max(peak_vgd_v, stress(late, cascode))
  let peak_vds_v = max(peak_vds_v, stress(cascode, ground))
  let peak_vgs_v = max(peak_vgs_v, stress(late, supply))
  let peak_vgd_v = max(peak_vgd_v, stress(late, cascode))
  let peak_vds_v = max(peak_vds_v, stress(cascode, supply))

  * n+ on the substrate, p+ in the capacitor-top well, p+ in the VDD well
  let peak_junction_forward_v = max(peak_junction_forward_v, forward(-bottom))
  let peak_junction_forward_v = max(peak_junction_forward_v, forward(-mid))
  let peak_junction_forward_v = max(peak_junction_forward_v, forward(-gate))
  let peak_junction_forward_v = max(peak_junction_forward_v, forward(-pass))
  let peak_junction_forward_v = max(peak_junction_forward_v, forward(-pass_low))
  let peak_junction_forward_v = max(peak_junction_forward_v, forward(-cascode))
  let peak_junction_forward_v = max(peak_junction_forward_v, forward(-output))
  let peak_junction_forward_v = max(peak_junction_forward_v, forward(supply - top))
  let peak_junction_forward_v = max(peak_junction_forward_v, forward(gate - top))
  let peak_junction_forward_v = max(peak_junction_forward_v, forward(pass - top))
  let peak_junction_forward_v = max(peak_junction_forward_v, forward(cascode - supply))
end

* supply power of both switches over 63 whole periods
let supply_power = -v(vdd_source) * i(vsupply)
let switch_power = 1e99
meas tran switch_power avg supply_power from=13u to=643u
if switch_power > 1e98
  echo "switch_sfdr: supply power could not be measured"
  quit 1
end
let switch_power_uw = switch_power * 1e6

print peak_vgs_v
print peak_vgd_v
print peak_vds_v
print peak_junction_forward_v
print switch_power_uw
.endc
.end
