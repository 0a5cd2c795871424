* sense slice as drawn, for LVS: the blocks of netlist/ without their estimated wire loads
.include ../netlist/precharge_mux.sp
.include ../netlist/write_driver.sp
.include ../netlist/gates.sp

.subckt data_latch sa_out sa_outb dlat q vdd vss mm=1
xt tail dlat vss vss sg13_lv_nmos w=1.5u l=0.13u mm_ok={mm}
xi1 set_mid sa_out tail vss sg13_lv_nmos w=1.0u l=0.26u mm_ok={mm}
xi2 rst_mid sa_outb tail vss sg13_lv_nmos w=1.0u l=0.26u mm_ok={mm}
xn1 set_n rst_n set_mid vss sg13_lv_nmos w=0.8u l=0.13u mm_ok={mm}
xn2 rst_n set_n rst_mid vss sg13_lv_nmos w=0.8u l=0.13u mm_ok={mm}
xp1 set_n rst_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u mm_ok={mm}
xp2 rst_n set_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u mm_ok={mm}
xr1 set_n dlat vdd vdd sg13_lv_pmos w=0.4u l=0.13u mm_ok={mm}
xr2 rst_n dlat vdd vdd sg13_lv_pmos w=0.4u l=0.13u mm_ok={mm}
xr3 set_mid dlat vdd vdd sg13_lv_pmos w=0.3u l=0.13u mm_ok={mm}
xr4 rst_mid dlat vdd vdd sg13_lv_pmos w=0.3u l=0.13u mm_ok={mm}
xq set_n qb_int q vdd vss data_latch_nand wna=1.2u wnb=1.2u wpa=1.0u wpb=0.6u mm={mm}
xqb rst_n q qb_int vdd vss data_latch_nand wna=0.8u wnb=0.8u wpa=0.6u wpb=0.4u mm={mm}
.ends data_latch

.subckt data_latch_nand a b y vdd vss wna=0.8u wnb=0.8u wpa=0.6u wpb=0.6u mm=1
xna y a n1 vss sg13_lv_nmos w={wna} l=0.13u mm_ok={mm}
xnb n1 b vss vss sg13_lv_nmos w={wnb} l=0.13u mm_ok={mm}
xpa y a vdd vdd sg13_lv_pmos w={wpa} l=0.13u mm_ok={mm}
xpb y b vdd vdd sg13_lv_pmos w={wpb} l=0.13u mm_ok={mm}
.ends data_latch_nand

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
