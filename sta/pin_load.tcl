set script_label pin_load
source [file join [file dirname [info script]] common.tcl]

# settings from globals, then the environment
proc setting {name {default ""}} {
  global env
  upvar #0 $name value
  if {[info exists value] && $value ne ""} {
    return $value
  }
  if {[info exists env($name)] && $env($name) ne ""} {
    return $env($name)
  }
  if {$default eq ""} {
    fail "$name is not set"
  }
  return $default
}

set lib_file [setting LIB]
set cell_name [setting CELL]
set pin_name [setting PIN]
set verilog_file [setting VERILOG none]
set top_name [setting TOP probe_top]
set slew [setting SLEW 0.1]

captured "read_liberty $lib_file" [list read_liberty $lib_file]

set lib_cell [get_lib_cells -quiet */$cell_name]
if {[llength $lib_cell] != 1} {
  fail "cell $cell_name not found in $lib_file"
}
set lib_pin [get_lib_pins -quiet */$cell_name/$pin_name]
if {[llength $lib_pin] != 1 || [get_property $lib_pin direction] ne "input"} {
  fail "input pin $pin_name not found on $cell_name"
}

# probe design
if {$verilog_file eq "none"} {
  set ports {in}
  set declarations {"  input in;"}
  set connections [list ".$pin_name\(in\)"]
  foreach other [get_lib_pins */$cell_name/*] {
    set name [get_name $other]
    switch [get_property $other direction] {
      input {
        if {$name eq $pin_name} {
          continue
        }
        set port tie_$name
        lappend declarations "  input $port;"
      }
      output -
      tristate {
        set port out_$name
        lappend declarations "  output $port;"
      }
      bidirect {
        set port io_$name
        lappend declarations "  inout $port;"
      }
      default {
        continue
      }
    }
    lappend ports $port
    lappend connections ".$name\($port\)"
  }
  set work_dir [setting WORK_DIR [setting TMPDIR /tmp]]
  set stream [file tempfile verilog_file [file join $work_dir pin_load.v]]
  puts $stream "module $top_name ([join $ports {, }]);"
  puts $stream [join $declarations "\n"]
  puts $stream "  $cell_name probe ([join $connections {, }]);"
  puts $stream "endmodule"
  close $stream
  set generated $verilog_file
}

captured "read_verilog $verilog_file" [list read_verilog $verilog_file]
if {[info exists generated]} {
  file delete $generated
}
captured "link_design $top_name" [list link_design $top_name]

set in_port [get_ports -quiet in]
if {[llength $in_port] != 1} {
  fail "design $top_name has no port named in"
}
set probed 0
foreach load [get_pins -quiet -of_objects [get_nets -quiet in]] {
  if {[get_property $load lib_pin_name] eq $pin_name
      && [get_property [get_cells -of_objects $load] ref_name] eq $cell_name} {
    set probed 1
  }
}
if {!$probed} {
  fail "port in does not drive $cell_name/$pin_name"
}
set_input_transition $slew $in_port

# Read the cap column of the port line in an unconstrained path report. It is
# the load the delay calculator used for that edge and analysis, while
# report_net and the pin_capacitance internals only give the min and max over
# both edges. Values are in the user units, which OpenSTA takes from the first
# library read.
set marks {rise {\^} fall v}
foreach min_max {min max} {
  foreach edge {rise fall} {
    set report [captured "report_checks $edge $min_max" \
      [list report_checks -unconstrained -path_delay $min_max \
         -${edge}_from $in_port -format full -fields {cap} -digits 6]]
    set mark [dict get $marks $edge]
    if {![regexp -line "^\\s*(\\S+)\\s+\\S+\\s+\\S+ $mark in \\(in\\)\\s*$" \
            $report -> load]
        || ![string is double -strict $load]} {
      fail "no $edge load on in in the $min_max path report"
    }
    puts "load $edge $min_max = $load"
  }
}
puts "lib pin capacitance = [get_property $lib_pin capacitance]"
