# Time the path ff1/CLK -> ff1/Q -> ff2/D of a two-flop netlist with a written Liberty, ideal clocks.
# The launch flop ff1 may be any flop with CLK, D and Q; its other inputs are tied in the netlist.
# Usage: UGROL_LIBERTY=FILE UGROL_NETLIST=two_flop.v UGROL_CLOCK_SLEW=ns UGROL_LOAD=pF \
#        sta -no_init -no_splash -exit sta/timed_path.tcl
foreach name {UGROL_LIBERTY UGROL_NETLIST UGROL_CLOCK_SLEW UGROL_LOAD} {
  if {![info exists ::env($name)]} {
    puts "Error: $name is not set"
    exit 1
  }
}

# The slack of one check at ff2/D for each data edge; "none" where the library holds no check for that edge
# (a table left out of the written library), which the caller compares with the Liberty.
proc edge_slacks {path_delay} {
  set found {}
  foreach edge {rise fall} {
    set paths [find_timing_paths -from [get_pins ff1/CLK] -${edge}_to [get_pins ff2/D] -path_delay $path_delay]
    if {[llength $paths] == 0} {
      lappend found $edge none
      continue
    }
    if {[llength $paths] != 1} {
      error "[llength $paths] $path_delay paths from ff1/CLK to ff2/D ($edge), expected 1"
    }
    set path [lindex $paths 0]
    set endpoint [get_full_name [get_property $path endpoint]]
    if {$endpoint ne "ff2/D"} {
      error "the $path_delay path ($edge) ends at $endpoint, not ff2/D"
    }
    set slack [get_property $path slack]
    if {![string is double -strict $slack]} {
      error "the $path_delay path ($edge) has no slack: $slack"
    }
    lappend found $edge $slack
  }
  return $found
}

if {[catch {
  read_liberty $::env(UGROL_LIBERTY)
  read_verilog $::env(UGROL_NETLIST)
  link_design two_flop
  set_cmd_units -time ns -capacitance pF

  # Linked cells and the level of every side input, printed for the caller to compare with its netlist
  set linked {}
  set tied {}
  foreach name {ff1 ff2} {
    set instance [get_cells $name]
    set cell [get_property $instance liberty_cell]
    if {$cell eq ""} {
      error "$name is linked to no Liberty cell"
    }
    lappend linked $name [get_name $cell]
    foreach pin [get_pins -of_objects $instance] {
      if {[get_property $pin direction] eq "input" && [get_property $pin lib_pin_name] ni {CLK D}} {
        lappend tied [get_full_name $pin] [sta::pin_sim_logic_value $pin]
      }
    }
  }

  # The period only sets where the setup check lies; the smallest period is period - slack.
  set period 1.0
  create_clock -name clk -period $period [get_ports clk]
  set_clock_transition $::env(UGROL_CLOCK_SLEW) [get_clocks clk]
  set_load $::env(UGROL_LOAD) [get_nets n1]

  set periods {}
  foreach {edge slack} [edge_slacks max] {
    dict set periods $edge [expr {$slack eq "none" ? "none" : $period - $slack}]
  }
  # A capture clock later by S takes S from every hold slack at zero skew.
  set skews {}
  foreach {edge slack} [edge_slacks min] {
    dict set skews $edge [expr {$slack eq "none" ? "none" : double($slack)}]
  }
} message]} {
  regsub {^Error:\s*} $message {} message
  puts "Error: $message"
  exit 1
}

proc shown {value} {
  expr {$value eq "none" ? "none" : [format %.6f $value]}
}
proc worst {pick values} {
  set found [lsearch -all -inline -not -exact $values none]
  expr {[llength $found] ? [tcl::mathfunc::$pick {*}$found] : "none"}
}
foreach {name cell} $linked {
  puts "TIMED cell $name=$cell"
}
foreach {pin level} $tied {
  puts "TIMED tie $pin=$level"
}
foreach edge {rise fall} {
  puts "TIMED setup_period_${edge}_ns=[shown [dict get $periods $edge]]"
  puts "TIMED hold_skew_${edge}_ns=[shown [dict get $skews $edge]]"
}
puts "TIMED setup_period_ns=[shown [worst max [dict values $periods]]]"
puts "TIMED hold_skew_ns=[shown [worst min [dict values $skews]]]"
exit
