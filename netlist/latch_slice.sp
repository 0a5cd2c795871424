.include precharge_mux.sp
.include latch_sa.sp
.include write_driver.sp
.include nand_latch.sp

.subckt latch_slice bl0 blb0 bl1 blb1 pre_n eq_n mux0_n mux1_n wsel0 wsel1 wr_en d sa_en dlat q vdd vss
xpm bl0 blb0 bl1 blb1 bl_mx blb_mx pre_n eq_n mux0_n mux1_n wbl wblb wsel0 wsel1 vdd vss precharge_mux
xsa bl_mx blb_mx sa_en sa_out sa_outb vdd vss latch_sa
xwd d wr_en wbl wblb vdd vss write_driver
xdl sa_out sa_outb dlat q vdd vss nand_latch

* wire loads at 0.2 fF/um
xwbm bl_mx vss cparasitic c=2.0f
xwbbm blb_mx vss cparasitic c=2.0f
xwwb wbl vss cparasitic c=1.6f
xwwbb wblb vss cparasitic c=1.6f
xwso sa_out vss cparasitic c=0.8f
xwsob sa_outb vss cparasitic c=0.8f
.ends latch_slice
