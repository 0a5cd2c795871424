latch_offset: offset of the conventional latch of equal gate area by bisection of the bitline split
.include ../netlist/latch_slice.sp
.include offset_bench.sp
* the wider range holds six sigma of the conventional latch (11 mV at tt)
.param span=80
xs bl0 blb0 bl1 blb1 pre_n eq_n mux0_n mux1_n wsel0 wsel1 wr_en d sa_en dlat q vdd 0 latch_slice
.end
