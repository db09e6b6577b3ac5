# Sequencer netlist with filler

# Write every instance, physical cells included, for the transistor benches
write_verilog $::env(RESULTS_DIR)/6_final_cells.v
