* sense slice as drawn, for LVS: the blocks of netlist/ without their estimated wire loads
.include ../netlist/precharge_mux.sp
.include ../netlist/write_driver.sp
.include ../netlist/data_latch.sp

.subckt sense_inv in out vdd vss mm=1
xn out in vss vss sg13_lv_nmos w=0.8u l=0.26u mm_ok={mm}
xp out in vdd vdd sg13_lv_pmos w=1.6u l=0.26u mm_ok={mm}
.ends sense_inv

.subckt az_switch in out az azb vss mm=1
xs in az out vss sg13_lv_nmos w=0.40u l=0.13u mm_ok={mm}
xd in azb in vss sg13_lv_nmos w=0.20u l=0.13u mm_ok={mm}
.ends az_switch

.subckt iso_switch a b g vss mm=1
xs a g b vss sg13_lv_nmos w=0.40u l=0.13u mm_ok={mm}
.ends iso_switch

.subckt cross_switch a b g vss mm=1
xs a g b vss sg13_lv_nmos w=0.40u l=0.13u mm_ok={mm}
.ends cross_switch

.subckt sense_amp bl_mx blb_mx az azb iso sa_en sa_out sa_outb vdd vss
+ mm_inv=1 mm_az=1 mm_iso=1 mm_cc=1 mm_cap=1
xc1 top1 bl_mx cap_cmim w=3.6u l=3.6u mm_ok={mm_cap}
xc2 top2 blb_mx cap_cmim w=3.6u l=3.6u mm_ok={mm_cap}
xiso1 top1 in1 iso vss iso_switch mm={mm_iso}
xiso2 top2 in2 iso vss iso_switch mm={mm_iso}
xinv1 in1 sa_outb vdd vss sense_inv mm={mm_inv}
xinv2 in2 sa_out vdd vss sense_inv mm={mm_inv}
xaz1 in1 sa_outb az azb vss az_switch mm={mm_az}
xaz2 in2 sa_out az azb vss az_switch mm={mm_az}
xcc1 sa_outb in2 sa_en vss cross_switch mm={mm_cc}
xcc2 sa_out in1 sa_en vss cross_switch mm={mm_cc}
.ends sense_amp

.subckt sense_slice bl0 blb0 bl1 blb1 pre_n eq_n mux0_n mux1_n wsel0 wsel1 wr_en d az azb iso sa_en dlat q vdd vss
+ mm_inv=1 mm_az=1 mm_iso=1 mm_cc=1 mm_cap=1 mm_pm=1 mm_rest=1
xpm bl0 blb0 bl1 blb1 bl_mx blb_mx pre_n eq_n mux0_n mux1_n wbl wblb wsel0 wsel1 vdd vss precharge_mux mm={mm_pm}
xsa bl_mx blb_mx az azb iso sa_en sa_out sa_outb vdd vss sense_amp
+ mm_inv={mm_inv} mm_az={mm_az} mm_iso={mm_iso} mm_cc={mm_cc} mm_cap={mm_cap}
xwd d wr_en wbl wblb vdd vss write_driver mm={mm_rest}
xdl sa_out sa_outb dlat q vdd vss data_latch mm={mm_rest}
.ends sense_slice
