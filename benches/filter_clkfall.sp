* filter_clkfall: the filter bench (benches/filter.sp, whole) with the next stage closed at the clk fall (tnext = 0:
* the NOR of clk and its copy is clk's complement), outside the datasheet's use, which connects the stage no
* earlier than 40 ns after the clk fall. The stage's charge lands on OTA2's output while phase 1 still runs and
* C3 still samples that output: the gain at fc falls below -3.5 dB. No row reads it: make stage-clkfall records
* it at tt in both ranges (doc/records/filter_clkfall.txt).
.include $ROOT/benches/filter.sp
.param tnext = 0
.end
