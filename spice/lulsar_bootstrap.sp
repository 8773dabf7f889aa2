* lulsar_bootstrap: bootstrapped sampling switch
.subckt lulsar_bootstrap VDD VSS VIN VOUT SAMPLE

* clock phases
XINPUT_P sample_bar SAMPLE VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ small load on the logic output
XINPUT_N sample_bar SAMPLE VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ minimum width
XTRACK_P track sample_bar VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ drives the pass-gate pull-down and two inverters
XTRACK_N track sample_bar VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ half the PMOS
XPULL_CLOCK_P hold_pull track VDD VDD sg13_lv_pmos w=1u l=0.13u $ drives the 38 fF kick capacitor
XPULL_CLOCK_N hold_pull track VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ half the PMOS
XHOLD_P hold_late track VDD VDD sg13_lv_pmos w=0.15u l=1u $ slow rise, the bottom plate is reset after the switch is off
XHOLD_N hold_late track VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ fast fall, frees the bottom plate at the start of track

* boost capacitor and its charge in hold
XBOOST boost_top boost_bottom cap_cmim w=14u l=14u $ 300 fF, ten times the gate node
XTOP_CHARGE VDD gate boost_top boost_top sg13_lv_pmos w=0.5u l=0.13u $ refills the boost charge early in the hold
XBOTTOM_RESET boost_bottom hold_late VSS VSS sg13_lv_nmos w=1u l=0.13u $ holds the bottom plate at ground
XBOTTOM_LOAD boost_bottom VSS cap_cmim w=11.5u l=11.5u $ 200 fF, takes the gate charge at turn-off with little rise

* capacitor across gate and input in track
XTOP_PASS gate pass_gate boost_top boost_top sg13_lv_pmos w=1u l=0.13u $ charges the 30 fF gate node within a nanosecond
XBOTTOM_INPUT mid gate boost_bottom VSS sg13_lv_nmos w=1u l=0.13u $ charges the bottom plate load to the input within a few nanoseconds
XPASS_CASCODE pass_gate VDD pass_low VSS sg13_lv_nmos w=0.5u l=0.13u $ keeps the kicked pass gate off XPASS_ON
XPASS_ON pass_low track boost_bottom VSS sg13_lv_nmos w=0.5u l=0.13u $ with XPASS_CASCODE, overpowers XPASS_OFF at the start of track
XPASS_OFF pass_gate gate boost_top boost_top sg13_lv_pmos w=0.15u l=0.13u $ minimum, holds XTOP_PASS off in hold
XPASS_FOLLOW pass_gate gate boost_bottom VSS sg13_lv_nmos w=0.15u l=2u $ very weak, keeps the pass gate at the input without undoing the kick

* turn-off
XPASS_KICK pass_gate hold_pull cap_cmim w=5u l=5u $ 38 fF against about 8 fF, lifts the pass gate near the capacitor top
XGATE_RELEASE gate pass_gate boost_bottom VSS sg13_lv_nmos w=1u l=0.13u $ moves the gate charge onto the bottom plate well before hold_late rises

* cascoded gate pull-down
XPULL_CASCODE gate VDD cascode VSS sg13_lv_nmos w=0.3u l=0.13u $ keeps the boosted gate off the lower device
XPULL_DOWN cascode hold_late VSS VSS sg13_lv_nmos w=0.15u l=1u $ weak, so the cascode node follows the gate down
XPULL_KEEP cascode hold_late VDD VDD sg13_lv_pmos w=0.15u l=0.13u $ minimum, holds the cascode node at VDD in track

* sampling switch
XSWITCH_IN mid gate VIN VSS sg13_lv_nmos w=5u l=0.13u ng=2 $ 5 um keeps the track time constant under 10 ns at ss
XSWITCH_OUT VOUT gate mid VSS sg13_lv_nmos w=5u l=0.13u ng=2 $ in series to cut the hold leakage, VOUT on the small inner drain

* wire loads, estimates
XWIRE_GATE gate VSS cparasitic c=4f
XWIRE_TOP boost_top VSS cparasitic c=6f
XWIRE_BOTTOM boost_bottom VSS cparasitic c=3f
XWIRE_PASS pass_gate VSS cparasitic c=1f
XWIRE_PASS_LOW pass_low VSS cparasitic c=0.5f
XWIRE_SAMPLE_BAR sample_bar VSS cparasitic c=1f
XWIRE_TRACK track VSS cparasitic c=2f
XWIRE_HOLD_PULL hold_pull VSS cparasitic c=2f
XWIRE_HOLD_LATE hold_late VSS cparasitic c=2f
.ends lulsar_bootstrap
