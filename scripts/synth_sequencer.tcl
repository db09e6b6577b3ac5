# Sequencer synthesis

yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set output build/rtl

# Read the kit cells and the design
puts "synth_sequencer: reading rtl/sequencer.sv"
read_liberty -lib $liberty
read_slang rtl/sequencer.sv --top sequencer
hierarchy -check -top sequencer

# Map to generic logic
puts "synth_sequencer: synthesising"
synth -top sequencer -flatten
opt_clean -purge

# Map flops and logic to the kit cells
# The two-output flop sg13g2_dfrbp_2 is on the flow's dont-use list, so it is kept out here too.
puts "synth_sequencer: mapping to [file tail $liberty]"
dfflibmap -liberty $liberty -dont_use sg13g2_dfrbp_2
abc -liberty $liberty -dont_use sg13g2_dfrbp_2
opt_clean -purge

# Replace constants by tie cells
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
splitnets -ports
opt_clean -purge

# Refuse latches and undriven nets
select -assert-none t:\$_DLATCH* t:sg13g2_dlh* t:sg13g2_dll*
check -assert

# Report and write the netlist
tee -q -o $output/sequencer_stat.txt stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $output/sequencer_cells.v
puts "synth_sequencer: wrote $output/sequencer_cells.v"
