# Akerin final reports at each corner

set akerin_report $::env(REPORTS_DIR)/6_akerin.rpt
set ::akerin_out [open $akerin_report w]

proc akerin_section {title} {
  puts $::akerin_out "\n=========================================================================="
  puts $::akerin_out $title
  puts $::akerin_out "--------------------------------------------------------------------------"
}

# units of the figures below
akerin_section "units"
puts $::akerin_out "time 1[sta::unit_scale_abbreviation time][sta::unit_suffix time]"

# worst setup and hold slack, one corner at a time, with the SDC's derate
foreach corner $::env(CORNERS) {
  akerin_section "worst slack, corner $corner"
  foreach side {max min} {
    puts $::akerin_out "worst slack $side [format %.2f [worst_slack -$side -corner $corner]]"
  }
}

# routing left undone
akerin_section "antenna and unrouted nets"
puts $::akerin_out "antenna violating nets [check_antennas -report_file $::env(REPORTS_DIR)/6_antennas.log]"
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if { [$net isSpecial] || [$net getSigType] in {POWER GROUND} } {
    continue
  }
  if { [llength [$net getITerms]] + [llength [$net getBTerms]] < 2 } {
    continue
  }
  if { [$net getWire] eq "NULL" } {
    incr unrouted
  }
}
puts $::akerin_out "unrouted nets $unrouted"
close $::akerin_out

# Time power with fb at the reference's rate, as in lock (312.5 MHz), after the timing above.
create_clock -name fb -period 3200 [get_ports clk_fb]
set_propagated_clock [get_clocks fb]
foreach corner $::env(CORNERS) {
  set ::akerin_out [open $akerin_report a]
  akerin_section "report_power at 312.5 MHz, corner $corner"
  close $::akerin_out
  report_power -corner $corner >> $akerin_report
}
