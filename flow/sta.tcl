# Timing, power and area of the routed sequencer at one Liberty corner, in a session of its own
# (tools/seqflow.py runs it once for each of slow, fast and typ). It reads the flow's final
# database and its RCX parasitics, and the committed SDC, with the clock propagated.
# Environment: SEQ_CORNER (name), SEQ_LIB (Liberty files), SEQ_ODB, SEQ_SPEF, SEQ_SDC.
# It prints "SEQFLOW <key> <value>" lines, which tools/seqflow.py reads.

foreach var {SEQ_CORNER SEQ_LIB SEQ_ODB SEQ_SPEF SEQ_SDC} {
  if { ![info exists ::env($var)] } {
    puts "ERROR: $var is not set"
    exit 1
  }
}
set corner $::env(SEQ_CORNER)

read_db $::env(SEQ_ODB)
foreach lib $::env(SEQ_LIB) {
  read_liberty $lib
}
read_sdc $::env(SEQ_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(SEQ_SPEF)

# recovery and removal of the flops that the synchronised reset clears count as setup and hold
sta::set_recovery_removal_checks_enabled 1

puts "== $corner: constraints"
check_setup -verbose
puts "== $corner: worst setup-type path of each group"
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 3
puts "== $corner: worst hold-type path of each group"
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 3
puts "== $corner: worst asynchronous (recovery, removal) paths"
report_checks -path_group asynchronous -path_delay min_max -digits 3

puts "SEQFLOW corner $corner"
puts "SEQFLOW setup_ns [format %.4f [sta::worst_slack -max]]"
puts "SEQFLOW hold_ns [format %.4f [sta::worst_slack -min]]"

puts "== $corner: power (vectorless, OpenSTA's default input activity, clock at its SDC period)"
report_power -digits 4
set total [lindex [sta::design_power [sta::cmd_scene]] 3]
puts "SEQFLOW power_w [format %.6e $total]"

# area: standard cells without fillers, and the die
set block [ord::get_db_block]
set cell_area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if { [$master isFiller] } { continue }
  set cell_area [expr { $cell_area + [ord::dbu_to_microns [$master getWidth]] * [ord::dbu_to_microns [$master getHeight]] }]
}
set die [$block getDieArea]
set die_area [expr { [ord::dbu_to_microns [$die dx]] * [ord::dbu_to_microns [$die dy]] }]
puts "SEQFLOW cell_area_um2 [format %.2f $cell_area]"
puts "SEQFLOW die_area_um2 [format %.2f $die_area]"
puts "SEQFLOW end"
exit 0
