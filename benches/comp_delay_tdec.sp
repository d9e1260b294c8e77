* comp_delay_tdec: the decision time alone, for the comparator's own configuration (doc/benches.md)

.include ../spice/comparator.spice
* the frame, its sources and the decision time; shared with comp_delay.sp
.include benches/comp_delay_frame.inc
.end
