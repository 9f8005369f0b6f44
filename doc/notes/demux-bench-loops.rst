Loop counters lost between transients
=====================================

The first version of the demultiplexer bench stopped its sweep after one step. Every `tran` in a `.control` block makes a new current plot, and a vector made with `let` in the previous plot is no longer visible, so the loop counter was undefined after the first run. The bench now keeps every value that has to outlive a run in shell variables (`set`, with `$&` to copy a vector's value) and loops with `foreach` over precomputed lists.
