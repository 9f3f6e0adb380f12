# Constraint lookup at one slew pair

foreach name {STA_LIBERTY STA_DESIGN STA_TOP STA_INSTANCE STA_CLOCK_SLEW STA_DATA_SLEW} {
  if {![info exists ::env($name)]} {
    puts stderr "Error: $name is not set"
    exit 1
  }
}
set instance $::env(STA_INSTANCE)

# Load the library and the design
read_liberty $::env(STA_LIBERTY)
read_verilog $::env(STA_DESIGN)
link_design $::env(STA_TOP)

# Constrain the clock and the data
# An ideal clock is looked up at slew 0 whatever CLK is given, so the clock is
# propagated to carry the input transition of CLK into the table.
create_clock -name clock -period 10 [get_ports CLK]
set_propagated_clock [get_clocks clock]
set_input_transition $::env(STA_CLOCK_SLEW) [get_ports CLK]
set_input_transition $::env(STA_DATA_SLEW) [get_ports D]
set_input_delay 1 -clock clock [get_ports D]

# Report each check at the data pin
foreach {check delay} {setup max hold min} {
  foreach edge {rise fall} {
    puts "== $check $edge"
    report_checks -path_delay $delay -${edge}_to $instance/D -format full_clock_expanded \
      -fields {slew} -digits 8
  }
}
puts "== end"
