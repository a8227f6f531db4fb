# OpenSTA on the routed ctrl with one Liberty corner loaded
foreach name {FLOW_LIBERTY FLOW_NETLIST FLOW_SPEF FLOW_SDC FLOW_READBACK} {
  if {![info exists ::env($name)]} { error "$name is not set" }
}

read_liberty $::env(FLOW_LIBERTY)
read_verilog $::env(FLOW_NETLIST)
link_design ctrl
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_SPEF)
set_propagated_clock [all_clocks]

# no unclocked register, unconstrained endpoint or loop left
with_output_to_variable setup_problems { check_setup -verbose }
if {[string trim $setup_problems] ne ""} { error "check_setup: $setup_problems" }

# Every driver with a load must have its extracted net. Unannotated drivers
# are only pins left unconnected or nets with no load (clock-tree dummies).
with_output_to_variable unannotated { report_parasitic_annotation -report_unannotated }
puts $unannotated
foreach line [split $unannotated "\n"] {
  set name [string trim $line]
  if {$name eq "" || [string match "Found *" $name]} continue
  set pin [get_pins -quiet $name]
  if {[llength $pin] == 0} { error "unannotated driver $name is not in the netlist" }
  set net [$pin net]
  if {$net eq "NULL"} continue
  set loads [concat [get_pins -quiet -of_objects $net -filter "direction == input"] [get_ports -quiet -of_objects $net]]
  if {[llength $loads] > 0} { error "net of $name has loads but no parasitics" }
}

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
write_sdc -no_timestamp $::env(FLOW_READBACK)

puts "setup_slack = [sta::worst_slack -max]"
puts "hold_slack = [sta::worst_slack -min]"
puts "clock_period = [get_property [get_clocks clk_ref] period]"
puts "div_period = [get_property [get_clocks clk_div] period]"

# worst arrival at the endpoint of the worst path of each kind
proc endpoint_arrival {kind endpoint} {
  set ends [find_timing_paths -path_delay $kind -to $endpoint]
  if {[llength $ends] == 0} { error "no $kind path to [get_full_name $endpoint]" }
  return [get_property [lindex [get_property [lindex $ends 0] points] end] arrival]
}

# The derate is measured, not read from the SDC: the same endpoints are timed
# again without it, and every delay from the clock port on scales by the factor.
set endpoints {}
set derated {}
foreach kind {max min} {
  set worst [lindex [find_timing_paths -path_delay $kind -from [all_registers -clock_pins]] 0]
  set endpoint [get_property $worst endpoint]
  lappend endpoints $endpoint
  lappend derated [endpoint_arrival $kind $endpoint]
}
set_timing_derate -early 1.0
set_timing_derate -late 1.0
foreach kind {max min} endpoint $endpoints arrival $derated {
  set plain [endpoint_arrival $kind $endpoint]
  if {$plain <= 0} { error "no delay to [get_full_name $endpoint] without derate" }
  puts "derate_${kind} = [expr {$arrival / $plain}]"
}
