# The block's only clock is virtual, so there is no clock net to build a tree
# on, and clock_tree_synthesis stops on RSZ-0110 before it finds that out,
# because the library has no buffer.
proc clock_tree_synthesis {args} {
    puts "clock_tree_synthesis skipped: no clock net and no buffer"
}
