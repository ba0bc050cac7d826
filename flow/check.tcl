# CONSTRAINTS ON THE SYNTHESISED NETLIST
# Environment: STOLVO_LIBS, STOLVO_NETLIST, STOLVO_SDC. Every warning between the two markers
# is a constraint that was dropped, so the flow stops before the floorplan.

foreach lib $::env(STOLVO_LIBS) {
  read_liberty $lib
}
read_verilog $::env(STOLVO_NETLIST)
link_design stolvo_logic
puts "reading constraints"
read_sdc $::env(STOLVO_SDC)
check_setup -verbose
puts "constraints checked"
