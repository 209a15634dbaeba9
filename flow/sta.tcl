# One corner of the routed SAR logic, with its own Liberty alone
foreach name {LIBERTY ODB SDC SPEF} {
  if {![info exists ::env($name)] || ![file exists $::env($name)]} {
    puts "sta: $name is not set or names no file"
    exit 1
  }
}

read_liberty $::env(LIBERTY)
read_db $::env(ODB)
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $::env(SPEF)

puts "check_setup begin"
check_setup -verbose
puts "check_setup end"

report_checks -path_delay max -group_path_count 3 -digits 3
report_checks -path_delay min -group_path_count 3 -digits 3

# With no constrained path the worst slack reads as infinite
set setup [sta::worst_slack_cmd max]
set hold [sta::worst_slack_cmd min]
if {abs($setup) > 1e-3 || abs($hold) > 1e-3} {
  puts "sta: no constrained setup or hold path"
  exit 1
}
puts "worst_slack_ns [sta::format_time $setup 4] [sta::format_time $hold 4]"
