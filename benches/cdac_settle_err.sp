* cdac_settle_err: cdac_settle without its phase D, for the switch's own configuration (doc/benches.md)
* Its one row is err_lsb, read after phases B and C; phase D (the comparator's memory of a long
* cut-off, a row of the converter's configuration) is left out, and so is cmp_memory_lsb.
.control
set cdac_settle_no_d
.endc
.include benches/cdac_settle.sp
.end
