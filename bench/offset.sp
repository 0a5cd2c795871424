offset: input-referred offset of the auto-zeroed amplifier by bisection of the bitline split
.include ../netlist/sense_slice.sp
.include offset_bench.sp
.param span=60
xs bl0 blb0 bl1 blb1 pre_n eq_n mux0_n mux1_n wsel0 wsel1 wr_en d az azb iso sa_en dlat q vdd 0 sense_slice
.end
