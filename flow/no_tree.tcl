# ==============================================================================
# no_tree.tcl  Clock tree step without a tree
# ==============================================================================

# Three flip-flops and the READY latch sit on one short clock net, so the
# stock tree (four buffers) is replaced by a step that adds nothing. The flow
# has no switch for this, so its command is redefined for the CTS stage only.
rename clock_tree_synthesis ""
proc clock_tree_synthesis {args} {
  puts "Clock tree skipped, clk drives its sinks directly"
}
