* three abutted sense slices, for the abutment checks
.include sense_slice.sp

.subckt sense_array bl0_0 blb0_0 bl1_0 blb1_0 d_0 q_0 bl0_1 blb0_1 bl1_1 blb1_1 d_1 q_1
+ bl0_2 blb0_2 bl1_2 blb1_2 d_2 q_2 pre_n eq_n mux0_n mux1_n wsel0 wsel1 wr_en az azb iso sa_en dlat
+ vdd vss
x0 bl0_0 blb0_0 bl1_0 blb1_0 pre_n eq_n mux0_n mux1_n wsel0 wsel1 wr_en d_0 az azb iso sa_en dlat q_0
+ vdd vss sense_slice
x1 bl0_1 blb0_1 bl1_1 blb1_1 pre_n eq_n mux0_n mux1_n wsel0 wsel1 wr_en d_1 az azb iso sa_en dlat q_1
+ vdd vss sense_slice
x2 bl0_2 blb0_2 bl1_2 blb1_2 pre_n eq_n mux0_n mux1_n wsel0 wsel1 wr_en d_2 az azb iso sa_en dlat q_2
+ vdd vss sense_slice
.ends sense_array
