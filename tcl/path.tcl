# Time the ten-cell path in OpenSTA on one library

# LIBERTY, NETLIST, TOP and INPUT_SLEW (ns) come from the caller. The output
# port drives only the inv_1 load of the netlist, so its own load is zero.
foreach name {LIBERTY NETLIST TOP INPUT_SLEW} {
  if {![info exists ::env($name)]} {
    puts "path: $name is not set"
    exit 1
  }
}
read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design $::env(TOP)
set_cmd_units -time ns -capacitance pF
set_input_transition $::env(INPUT_SLEW) [get_ports path_in]
set_load 0 [get_ports path_out]

# report each input edge, marked so that the caller finds both reports
foreach edge {rise fall} {
  puts "path: $edge"
  report_checks -unconstrained -${edge}_from [get_ports path_in] -to [get_ports path_out] \
    -fields {cap slew input_pins} -digits 6
}
puts "path: finished"
