# Sequencer timing constraints
#
# CLK runs at 800 MHz. Its rising edge at time 0 opens P0; edge k opens phase
# P(k mod 8). The phase code x, y counts on CLK, the half bit on x_b (rising at
# the P3 and P7 edges) and the request registers on half_b (rising at the P7
# edge). Both derived clocks are generated clocks on the register pins they
# reach, after the dividing register, never on its own output.

set period 1.25
create_clock -name clk -period $period -waveform [list 0 [expr {$period / 2}]] [get_ports CLK]

# x_b: rising at the P3 and P7 edges, falling at P1 and P5 (CLK edges 7, 11, 15)
create_generated_clock -name x_b -source [get_ports CLK] -master_clock clk \
  -edges {7 11 15} [get_pins half_flop/CLK]
# half_b: rising at the P7 edge, falling at P3 (x_b edges 3, 5, 7)
create_generated_clock -name half_b -source [get_pins half_flop/CLK] -master_clock x_b \
  -edges {3 5 7} [get_pins {request_flop/CLK write_flop/CLK wide_flop/CLK widest_flop/CLK}]

if { [info exists ::clock_tree_built] && $::clock_tree_built } {
  set_propagated_clock [get_clocks {clk x_b half_b}]
}

# Pins: the specification's frame of 8 phases
# CEN, WEN and WLW may move from the P0 edge and settle one phase before the
# P7 edge that samples them; the frame clock names those times.
create_clock -name frame -period [expr {8 * $period}]
set request_pins [get_ports {CEN WEN WLW[0] WLW[1]}]
set_input_delay -clock frame -max [expr {6 * $period}] $request_pins
set_input_delay -clock frame -min 0 $request_pins

# RST_N moves at a falling CLK edge
set_input_delay -clock clk -clock_fall 0 [get_ports RST_N]

# Outputs feed the line drivers (cells/drv.sch), whose level must reach its
# line before the next edge opens the next phase: the budget of SAE and WE is
# the driver's delay into the line's real load at the slow Liberty condition
# (ss, 1.08 V, 125 C; make cell-timing, doc/cell_timing.md), the larger of
# rise and fall, rounded up to 5 ps: SAE on two drivers into 16 sense
# amplifiers 0.202 ns, WE into 16 write drivers 0.242 ns. WLEN's driver takes
# 0.149 ns into the row decoder, but its line is the wordline, which the
# decoder launches from it: the access budget gives WLEN to the wordline at
# the far column 0.35 ns, so WLEN keeps that much. PCH_B rises (releases
# precharge) in P7 and its line must be high before the wordline rises, 0.6 ns
# or more after the P0 edge at the slow corner: its driver takes 0.185 ns, so
# the pin may rise until 0.41 ns after the edge. Its falls start precharge
# after an access, which has until the next release; they are held to the
# next edge.
set_output_delay -clock clk -max 0.35 [get_ports WLEN]
set_output_delay -clock clk -max 0.205 [get_ports SAE]
set_output_delay -clock clk -max 0.245 [get_ports WE]
set_output_delay -clock clk -fall -max 0 [get_ports PCH_B]
set_output_delay -clock clk -rise -max -0.41 -add_delay [get_ports PCH_B]
set_output_delay -clock clk -min 0 [get_ports {PCH_B WLEN WE SAE}]

# The half bit moves at the P3 and P7 edges and the request registers at the
# P7 edge, when every term of WLEN, WE and the sense gate's enable is off
# (x = y = 0); they act from the next edge on, so those paths have two
# phases. Hold stays at the launching edge. PCH_B keeps one phase.
set frame_regs [get_cells {half_flop request_flop write_flop wide_flop widest_flop}]
set decode_ends [list [get_ports {WLEN WE}] [get_pins sense_gate/GATE]]
set_multicycle_path -setup 2 -from $frame_regs -to $decode_ends
set_multicycle_path -hold 1 -from $frame_regs -to $decode_ends
# In P7 x = 0 holds late_b high and quiet high, so the width registers reach
# PCH_B only from the P1 edge on; half and request release it in P7.
set width_regs [get_cells {wide_flop widest_flop}]
set_multicycle_path -setup 2 -from $width_regs -to [get_ports PCH_B]
set_multicycle_path -hold 1 -from $width_regs -to [get_ports PCH_B]

# RST_N releases with CLK low. The half and request registers are clocked
# from x_b and half_b, which RST_N holds still: their first edges come 3 and
# 8 CLK edges after the release, so no removal check applies to them.
set_false_path -hold -from [get_ports RST_N] -to $frame_regs

# Drive and load as the macro's benches do: a kit buffer in, line drivers out,
# whose input capacitance is 2.83 fF each (make cell-timing); SAE has two
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports CLK]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports {RST_N CEN WEN WLW[0] WLW[1]}]
set_load 0.0029 [get_ports {PCH_B WLEN WE}]
set_load 0.0057 [get_ports SAE]

# Derate cells and nets by 5%, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05
