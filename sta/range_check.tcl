# Report the slews and loads of the two-flop path that lie past the written max_transition and max_capacitance.
# Usage: UGROL_LIBERTY=FILE UGROL_NETLIST=two_flop.v UGROL_CLOCK_SLEW=ns UGROL_LOAD=pF \
#        sta -no_init -no_splash -exit sta/range_check.tcl
foreach name {UGROL_LIBERTY UGROL_NETLIST UGROL_CLOCK_SLEW UGROL_LOAD} {
  if {![info exists ::env($name)]} {
    puts "Error: $name is not set"
    exit 1
  }
}

# Every pin OpenSTA checks, as {kind pin limit value slack verdict}, from the verbose text of report_check_types.
proc checked_pins {text} {
  set found {}
  set kind ""
  set record {}
  foreach line [split $text "\n"] {
    set line [string trim $line]
    if {$line eq "" || [regexp {^-+$} $line]} {
      continue
    } elseif {$line eq "max slew"} {
      set kind slew
    } elseif {$line eq "max capacitance"} {
      set kind capacitance
    } elseif {[regexp {^Pin (\S+) [\^v]$} $line -> pin]} {
      if {$kind eq "" || [llength $record]} {
        error "OpenSTA's check report has a pin out of place: $line"
      }
      set record [list $kind $pin]
    } elseif {[regexp {^(max )?(slew|capacitance)\s+(\S+)$} $line -> limit which number]} {
      # the limit line comes first, then the value
      set place [expr {$limit eq "" ? 3 : 2}]
      if {$which ne $kind || [llength $record] != $place || ![string is double -strict $number]} {
        error "OpenSTA's check report has a line out of place: $line"
      }
      lappend record $number
    } elseif {[regexp {^Slack\s+(\S+) \((MET|VIOLATED)\)$} $line -> slack verdict]} {
      if {[llength $record] != 4 || ![string is double -strict $slack]} {
        error "OpenSTA's check report has an incomplete check at: $line"
      }
      lappend found [concat $record $slack $verdict]
      set record {}
    } else {
      error "OpenSTA's check report has an unknown line: $line"
    }
  }
  if {[llength $record]} {
    error "OpenSTA's check report ends inside the check of [lindex $record 1]"
  }
  return $found
}

if {[catch {
  read_liberty $::env(UGROL_LIBERTY)
  read_verilog $::env(UGROL_NETLIST)
  link_design two_flop
  set_cmd_units -time ns -capacitance pF
  create_clock -name clk -period 1.0 [get_ports clk]
  # OpenSTA leaves the pins of an ideal clock out of its slew checks, so we propagate the clock and give its
  # slew to the clk port instead of set_clock_transition.
  set_propagated_clock [get_clocks clk]
  set_input_transition $::env(UGROL_CLOCK_SLEW) [get_ports clk]
  set_load $::env(UGROL_LOAD) [get_nets n1]

  # Every checked pin, violated or not
  sta::redirect_string_begin
  report_check_types -max_slew -max_capacitance -max_count 1000 -verbose -digits 9
  set checks [checked_pins [sta::redirect_string_end]]

  # A limit missing from the library would pass in silence
  foreach {kind pin} {slew ff1/CLK slew ff2/CLK slew ff2/D capacitance ff1/Q} {
    if {[lsearch -exact -index 1 [lsearch -all -inline -exact -index 0 $checks $kind] $pin] < 0} {
      set attribute [expr {$kind eq "slew" ? "max_transition" : "max_capacitance"}]
      error "OpenSTA checks no $attribute at $pin"
    }
  }

  set violations {}
  foreach check $checks {
    lassign $check kind pin limit value slack verdict
    if {($verdict eq "VIOLATED") != ($slack < 0)} {
      error "OpenSTA calls the $kind check at $pin $verdict with a slack of $slack"
    }
    # OpenSTA holds single-precision floats, hence the 1e-6 (ns or pF)
    if {abs($limit - $value - $slack) > 1e-6} {
      error "the $kind slack $slack at $pin is not the limit $limit less the value $value"
    }
    if {$verdict eq "VIOLATED"} {
      lappend violations $check
    }
  }

  # OpenSTA's own counts pass a slack within 1e-15 of zero in SI units (1 fs, but 1 fF for a load) while the
  # report above flags it, so a count is held only to the violations that lie clearly past that band.
  foreach {kind count band} [list slew [sta::max_slew_violation_count] 1e-6 \
                                 capacitance [sta::max_capacitance_violation_count] 1e-3] {
    set listed 0
    set clear 0
    foreach check [lsearch -all -inline -exact -index 0 $violations $kind] {
      incr listed
      if {-[lindex $check 4] > 1.001 * $band} {
        incr clear
      }
    }
    if {$count < $clear || $count > $listed} {
      error "OpenSTA counts $count max $kind violations but its report lists $listed ($clear past ${band})"
    }
  }
} message]} {
  regsub {^Error:\s*} $message {} message
  puts "Error: $message"
  exit 1
}

foreach check $violations {
  lassign $check kind pin limit value
  set unit [expr {$kind eq "slew" ? "ns" : "pf"}]
  puts "RANGE $kind pin=$pin value_$unit=$value limit_$unit=$limit"
}
puts "RANGE DONE violations=[llength $violations]"
exit
