set script_label ring
source [file join [file dirname [info script]] common.tcl]

proc setting {name} {
  global env
  if {![info exists env($name)] || $env($name) eq ""} {
    fail "$name is not set"
  }
  return $env($name)
}

set lib_file [setting LIB]
set verilog_file [setting VERILOG]
set spef_file [setting SPEF]
set end_name [setting END_PIN]
set stages [setting STAGES]
set rise_slew [setting RISE_SLEW]
set fall_slew [setting FALL_SLEW]
set analysis [setting ANALYSIS]
if {$analysis ni {min max}} {
  fail "ANALYSIS is $analysis, not min or max"
}

# Only the when arc of the tied state may time a stage. With default arcs
# enabled OpenSTA also keeps the arc without when, which holds the slowest
# side state.
set sta_cond_default_arcs_enabled 0

captured "read_liberty $lib_file" [list read_liberty $lib_file]
captured "read_verilog $verilog_file" [list read_verilog $verilog_file]
captured "link_design chain" [list link_design chain]
captured "read_spef $spef_file" [list read_spef $spef_file]

# every stage drives an annotated net; only the break, the ties and the
# load copy's open output may be left out
set annotation [captured "report_parasitic_annotation" \
  [list report_parasitic_annotation -report_unannotated]]
if {![regexp -line {^Found 0 partially unannotated drivers\.$} $annotation]} {
  fail "a stage net is only partly annotated:\n$annotation"
}
foreach line [split $annotation "\n"] {
  if {[regexp {^\s*x(\d+)/\S+\s*$} $line -> index] && $index < $stages} {
    fail "stage x$index drives a net with no parasitics"
  }
}

foreach {level port} {0 tie0 1 tie1} {
  set tie [get_ports -quiet $port]
  if {[llength $tie] == 1} {
    captured "set_case_analysis $level $port" [list set_case_analysis $level $tie]
  }
}

# The case analysis and the setting above keep the other arcs out of the
# delays but not out of the slews: OpenSTA 3.1.0 gives a driver the greatest
# transition of every arc into it, the disabled when arcs, the arc without when
# and the arcs from the tied pins included. Disabling those arcs as constraints
# as well leaves the tied state's arc to time each stage's delay and slew.
foreach cell [get_cells *] {
  foreach edge [join [get_timing_edges -of_objects $cell]] {
    if {[$edge is_disabled_constant] || [$edge is_disabled_cond_default]} {
      captured "set_disable_timing [$edge to_string]" [list set_disable_timing $edge]
    }
  }
}

set in_port [get_ports -quiet in]
set end_pin [get_pins -quiet $end_name]
if {[llength $in_port] != 1 || [llength $end_pin] != 1} {
  fail "the chain has no port in or no pin $end_name"
}
captured "set_input_transition" [list set_input_transition -rise -$analysis $rise_slew $in_port]
captured "set_input_transition" [list set_input_transition -fall -$analysis $fall_slew $in_port]

# arrival and transition at the load copy's input, in ns
foreach edge {rise fall} {
  puts "arrival $edge = [get_property $end_pin arrival_${analysis}_$edge]"
  puts "slew $edge = [get_property $end_pin slew_${analysis}_$edge]"
}
foreach edge {rise fall} {
  puts [captured "report_checks $edge" \
    [list report_checks -unconstrained -path_delay $analysis -${edge}_from $in_port \
       -through $end_pin -fields {input_pins slew cap} -digits 6]]
}
