# Read one Liberty file and report its cells. The file is named by the environment variable UGROL_LIBERTY.
# Usage: UGROL_LIBERTY=FILE sta -no_init -no_splash -exit sta/read_liberty.tcl
if {![info exists ::env(UGROL_LIBERTY)]} {
  puts "Error: UGROL_LIBERTY is not set"
  exit 1
}
set lib [read_liberty $::env(UGROL_LIBERTY)]
foreach cell [get_lib_cells -quiet */*] {
  report_lib_cell [get_full_name $cell]
}
exit
