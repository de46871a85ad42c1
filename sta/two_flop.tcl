# Time the path ff1/CLK -> ff1/Q -> ff2/D of a two-flop netlist with a written Liberty.
# Usage: UGROL_LIBERTY=FILE UGROL_NETLIST=two_flop.v UGROL_CLOCK_SLEW=ns sta -no_init -no_splash -exit sta/two_flop.tcl
foreach name {UGROL_LIBERTY UGROL_NETLIST UGROL_CLOCK_SLEW} {
  if {![info exists ::env($name)]} {
    puts "Error: $name is not set"
    exit 1
  }
}
read_liberty $::env(UGROL_LIBERTY)
read_verilog $::env(UGROL_NETLIST)
link_design two_flop
create_clock -name clk -period 5 [get_ports clk]
set_clock_transition $::env(UGROL_CLOCK_SLEW) [get_clocks clk]
set_input_transition $::env(UGROL_CLOCK_SLEW) [get_ports d]
set_input_delay 0 -clock clk [get_ports d]
set_output_delay 0 -clock clk [get_ports q]
report_checks -from [get_pins ff1/CLK] -to [get_pins ff2/D] -path_delay max -fields {slew} -digits 6
report_checks -from [get_pins ff1/CLK] -to [get_pins ff2/D] -path_delay min -fields {slew} -digits 6
exit
