# Sequencer synthesis
set cells $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set liberty $cells/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set build $::env(CTRL_BUILD)

# Read kit cells as black boxes, then the RTL
yosys read_liberty -lib $liberty
yosys read_slang rtl/gombit_ctrl.sv
yosys hierarchy -check -top gombit_ctrl

# Map the free logic; the instantiated kit cells pass through untouched
yosys synth -top gombit_ctrl -flatten
yosys abc -liberty $liberty
yosys opt_clean
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys opt_clean -purge

# Stop on anything left unmapped, an inferred flip-flop included
# Every clocked cell is instantiated in the RTL, so the count on CLK stays
# what the RTL shows.
yosys check -assert
yosys select -assert-none t:\$*
yosys tee -o $build/gombit_ctrl_cells.txt stat -liberty $liberty

yosys write_verilog -noattr -noexpr -nodec $build/gombit_ctrl_syn.v
yosys write_json $build/gombit_ctrl_syn.json
