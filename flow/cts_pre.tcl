# Free the clocked kit cells for the clock tree
# The tree builder reconnects clock pins, which dont_touch forbids; the same
# cells are kept again by flow/cts_post.tcl right after the tree is built.
foreach name {x_flop y_flop half_flop request_flop write_flop wide_flop widest_flop sense_gate} {
  unset_dont_touch [get_cells $name]
}
