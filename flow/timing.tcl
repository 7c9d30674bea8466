# Routed timing at one library, from LIBERTY, ODB, SPEF and SDC in the environment

read_liberty $::env(LIBERTY)
read_db $::env(ODB)
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $::env(SPEF)

check_setup -verbose
report_checks -path_delay min_max -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# Worst register-launched path, as its endpoint and arrival
proc register_path { delay } {
  set worst ""
  foreach path_end [find_timing_paths -path_delay $delay -from [all_registers -clock_pins] \
                      -group_path_count 100] {
    if { $worst == "" || [$path_end slack] < [$worst slack] } {
      set worst $path_end
    }
  }
  if { $worst == "" } {
    error "no register-launched $delay path"
  }
  return [list [[$worst path] pin] [[$worst path] arrival]]
}

proc register_arrival { delay endpoint } {
  set path_end [lindex [find_timing_paths -path_delay $delay \
                          -from [all_registers -clock_pins] -to $endpoint] 0]
  return [[$path_end path] arrival]
}

# Worst slacks
# A design with no constrained path reports an infinite slack, so anything beyond a period fails.
set period [get_property [get_clocks clk] period]
foreach {name delay} {setup_slack -max hold_slack -min} {
  set slack [worst_slack $delay]
  if { abs($slack) > $period } {
    error "$name of $slack: no constrained path"
  }
  puts "$name = [format %.4f $slack]"
}

# Derate in use
# The worst register paths' arrivals are compared with the same paths' arrivals at no derate.
lassign [register_path max] late_endpoint late_arrival
lassign [register_path min] early_endpoint early_arrival
set_timing_derate -early 1.0
set_timing_derate -late 1.0
set late_factor [expr { $late_arrival / [register_arrival max $late_endpoint] }]
set early_factor [expr { $early_arrival / [register_arrival min $early_endpoint] }]
puts "derate_late_pct = [format %.4f [expr { ($late_factor - 1.0) * 100 }]]"
puts "derate_early_pct = [format %.4f [expr { (1.0 - $early_factor) * 100 }]]"
