# Honsar SAR logic sign-off report

# Corner and files
set corner $::env(HONSAR_CORNER)
set results $::env(HONSAR_RESULTS)
set report $::env(HONSAR_REPORT)
set liberty [dict get {
  slow sg13g2_stdcell_slow_1p08V_125C.lib
  fast sg13g2_stdcell_fast_1p32V_m40C.lib
  typical sg13g2_stdcell_typ_1p20V_25C.lib
} $corner]

# Load the routed logic at one corner
read_liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/$liberty
read_db $results/6_final.odb
read_sdc $::env(HONSAR_ROOT)/flow/honsar_sar.sdc
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# Write one section of the report
proc section { title body } {
  set out [open $::report a]
  puts $out "== $title"
  close $out
  sta::redirect_file_append_begin $::report
  uplevel 1 $body
  sta::redirect_file_end
}

if { $corner == "typical" } {
  # Power at 200 kS/s
  # Every pin's activity comes from a simulation of the routed netlist at 3.2 MHz with a random decision
  # in each cycle. The simulation has no delays, so glitches are left out.
  read_vcd -scope honsar_sar_activity/dut $::env(HONSAR_ACTIVITY)
  section "activity $corner" { report_activity_annotation }
  section "power $corner" { report_power -digits 6 }

  # Antennas of the routed nets
  set violations [check_antennas -report_file [file dirname $report]/antennas.rpt]
  set out [open $report a]
  puts $out "== antennas"
  puts $out "antenna violations $violations"
  close $out
} else {
  # Worst slack at this corner
  section "setup $corner" { report_worst_slack -max -digits 4 }
  section "hold $corner" { report_worst_slack -min -digits 4 }
  section "electrical $corner" {
    report_check_types -max_slew -max_capacitance -max_fanout -violators
  }
  section "paths $corner" {
    report_checks -path_delay min_max -format full_clock_expanded -digits 4
  }
}
