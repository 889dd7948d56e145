# INPUTS
set pattern liberty/*.lib
if {[info exists env(WHETLEAK_LIBERTY)]} {
  set pattern $env(WHETLEAK_LIBERTY)
}
set script [file normalize [info script]]
set netlist [file normalize [file join [file dirname $script] .. tests cases sta_macro_top.v]]
set top sta_macro_top
set instance sram
# csb0 csb1 of deselected, port 0 selected and port 1 selected
set states {{1 1} {0 1} {1 0}}

# MESSAGES
# OpenSTA only prints a warning and goes on, so each command runs with its report captured
# and a line starting Warning or Error ends the run.
proc checked {command} {
  sta::redirect_string_begin
  set failed [catch {uplevel 1 $command} message]
  set text [sta::redirect_string_end]
  if {$failed} {
    puts -nonewline $text
    if {[string match "Error*" $message]} {
      puts $message
    } else {
      puts "Error: $message"
    }
    exit 1
  }
  if {[regexp -line {^(Warning|Error)} $text]} {
    puts -nonewline $text
    puts "Error: a warning of OpenSTA fails the run"
    exit 1
  }
  return $text
}

proc fail {message} {
  puts "Error: $message"
  exit 1
}

# ONE LIBRARY
# Each library gets a session of its own. With two libraries that define the same cell,
# link_design binds the cell of the first one read while report_power takes the leakage of
# the last.
if {[info exists env(WHETLEAK_STA_LIBRARY)]} {
  set library $env(WHETLEAK_STA_LIBRARY)
  checked {read_liberty $library}
  checked {read_verilog $netlist}
  checked {link_design -no_black_boxes $top}
  set cell [get_lib_cells -quiet -of_objects [get_cells -quiet $instance]]
  if {[llength $cell] != 1} {
    fail "$instance of $top is not linked to a Liberty cell"
  }
  puts "linked $library [get_full_name $cell]"

  foreach state $states {
    lassign $state csb0 csb1
    checked {set_case_analysis $csb0 [get_ports csb0]}
    checked {set_case_analysis $csb1 [get_ports csb1]}
    set report [checked {report_power -instances [get_cells $instance] -digits 6 -format json}]
    if {![regexp "\"name\": \"$instance\",\[^\}\]*\"leakage\": (\[-+.0-9eE\]+)," $report \
            -> watts]} {
      fail "cannot read the leakage of $instance from report_power: $report"
    }
    puts "leakage $library csb0=$csb0 csb1=$csb1 $watts"
    checked {unset_case_analysis [get_ports {csb0 csb1}]}
  }
  exit 0
}

# EVERY LIBRARY
set libraries [lsort [glob -nocomplain -- $pattern]]
if {$libraries eq {}} {
  fail "no Liberty matches $pattern"
}

# Read together first, so that two files of one library name are caught.
foreach library $libraries {
  checked {read_liberty $library}
  puts "read $library"
}

foreach library $libraries {
  set env(WHETLEAK_STA_LIBRARY) $library
  set failed [catch {exec [info nameofexecutable] -no_init -no_splash -exit $script 2>@1} \
                output]
  puts $output
  if {$failed} {
    fail "the session of $library failed"
  }
}
