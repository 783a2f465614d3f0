# Routed sequencer export

# Load the routed database
read_db $::env(ROUTED_ODB)
puts "export: extracting parasitics of the routed design"

# Extract wire parasitics
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $::env(EXPORT_DIR)/rdo_seq.spef

# Write the netlist without fillers and taps
set physical_only {}
foreach master [[ord::get_db] getLibs] {
  foreach cell [$master getMasters] {
    if {[$cell isFiller] || [$cell getType] == "CORE_WELLTAP" || [$cell getType] == "CORE_SPACER"} {
      lappend physical_only [$cell getName]
    }
  }
}
write_verilog -remove_cells $physical_only $::env(EXPORT_DIR)/rdo_seq.v
puts "export: netlist and SPEF written"
