* comparator: preamp + latch of opampfreesar (the drawn cell)
.include preamp.spice
.include latch.spice
.subckt comparator inp inn clk ibias track q qb vdd vss
xpre inp inn outp outn ibias track vdd vss preamp
xlat outp outn clk q qb vdd vss latch
.ends comparator
