.include precharge_mux.sp
.include sense_amp.sp
.include write_driver.sp
.include data_latch.sp

.subckt sense_slice bl0 blb0 bl1 blb1 pre_n eq_n mux0_n mux1_n wsel0 wsel1 wr_en d az azb iso sa_en dlat q vdd vss
+ mm_inv=1 mm_az=1 mm_iso=1 mm_cc=1 mm_cap=1 mm_pm=1 mm_rest=1
xpm bl0 blb0 bl1 blb1 bl_mx blb_mx pre_n eq_n mux0_n mux1_n wbl wblb wsel0 wsel1 vdd vss precharge_mux mm={mm_pm}
xsa bl_mx blb_mx az azb iso sa_en sa_out sa_outb vdd vss sense_amp
+ mm_inv={mm_inv} mm_az={mm_az} mm_iso={mm_iso} mm_cc={mm_cc} mm_cap={mm_cap}
xwd d wr_en wbl wblb vdd vss write_driver mm={mm_rest}
xdl sa_out sa_outb dlat q vdd vss data_latch mm={mm_rest}

* wire loads at 0.2 fF/um
xwbm bl_mx vss cparasitic c=2.0f
xwbbm blb_mx vss cparasitic c=2.0f
xwwb wbl vss cparasitic c=1.6f
xwwbb wblb vss cparasitic c=1.6f
xwso sa_out vss cparasitic c=0.8f
xwsob sa_outb vss cparasitic c=0.8f
.ends sense_slice
