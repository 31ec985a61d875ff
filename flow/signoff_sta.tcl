# ------------------------------------------------------------------------------
# signoff_sta.tcl   final timing of the routed controller, one corner
# ------------------------------------------------------------------------------
# Run by run.sh in openroad with LEEWARD_LIBS, LEEWARD_ODB, LEEWARD_SPEF,
# LEEWARD_SDC and LEEWARD_OUT set.

# ------------------------------------------------------------------------------
# Design at one corner
# ------------------------------------------------------------------------------

foreach lib $::env(LEEWARD_LIBS) {
  read_liberty $lib
}
read_db $::env(LEEWARD_ODB)
read_sdc $::env(LEEWARD_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(LEEWARD_SPEF)

set out $::env(LEEWARD_OUT)
file mkdir $out
write_sdc -no_timestamp $out/constraints.sdc

set report $out/timing.rpt
set channel [open $report w]
close $channel

proc section { name } {
  set channel [open $::report a]
  puts $channel "==== $name ===="
  close $channel
}

# ------------------------------------------------------------------------------
# Design size
# ------------------------------------------------------------------------------

set block [ord::get_db_block]
set die [$block getDieArea]
set dbu [$block getDbUnitsPerMicron]
set cells 0
foreach inst [$block getInsts] {
  if { [[$inst getMaster] getType] == "CORE" } {
    incr cells
  }
}
section design
set channel [open $report a]
puts $channel [format "die_um %.3f %.3f" \
  [expr { double([$die dx]) / $dbu }] [expr { double([$die dy]) / $dbu }]]
puts $channel "logic_cells $cells"
close $channel

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------
# Recovery and removal are switched off for the setup and hold reports, so
# that those hold data checks only.

set fields {slew cap fanout}

set sta_recovery_removal_checks_enabled 0
section setup
report_checks -path_delay max -group_path_count 1 -fields $fields -digits 4 >> $report
section hold
report_checks -path_delay min -group_path_count 1 -fields $fields -digits 4 >> $report

set sta_recovery_removal_checks_enabled 1
section recovery
report_checks -path_delay max -path_group asynchronous -fields $fields -digits 4 >> $report
section removal
report_checks -path_delay min -path_group asynchronous -fields $fields -digits 4 >> $report

section pulse_width
report_check_types -min_pulse_width -verbose -digits 4 >> $report

section setup_check
check_setup -verbose >> $report
