.subckt precharge_mux bl0 blb0 bl1 blb1 bl_mx blb_mx pre_n eq_n mux0_n mux1_n wbl wblb wsel0 wsel1 vdd vss mm=1

* precharge
xp0 bl0 pre_n vdd vdd sg13_lv_pmos w=0.30u l=0.13u mm_ok={mm} $ narrow, small release kick
xpb0 blb0 pre_n vdd vdd sg13_lv_pmos w=0.30u l=0.13u mm_ok={mm} $ narrow, small release kick
xp1 bl1 pre_n vdd vdd sg13_lv_pmos w=0.30u l=0.13u mm_ok={mm} $ narrow, small release kick
xpb1 blb1 pre_n vdd vdd sg13_lv_pmos w=0.30u l=0.13u mm_ok={mm} $ narrow, small release kick
xpm bl_mx pre_n vdd vdd sg13_lv_pmos w=0.30u l=0.13u mm_ok={mm} $ narrow, small release kick
xpbm blb_mx pre_n vdd vdd sg13_lv_pmos w=0.30u l=0.13u mm_ok={mm} $ narrow, small release kick

* equalisers
xe0 bl0 eq_n blb0 vdd sg13_lv_pmos w=0.30u l=0.13u mm_ok={mm} $ narrow, equal kick on both lines
xe1 bl1 eq_n blb1 vdd sg13_lv_pmos w=0.30u l=0.13u mm_ok={mm} $ narrow, equal kick on both lines
xem bl_mx eq_n blb_mx vdd sg13_lv_pmos w=0.30u l=0.13u mm_ok={mm} $ narrow, equal kick on both lines

* read mux
xm0 bl0 mux0_n bl_mx vdd sg13_lv_pmos w=0.50u l=0.13u mm_ok={mm} $ passes the droop with little loss
xmb0 blb0 mux0_n blb_mx vdd sg13_lv_pmos w=0.50u l=0.13u mm_ok={mm} $ passes the droop with little loss
xm1 bl1 mux1_n bl_mx vdd sg13_lv_pmos w=0.50u l=0.13u mm_ok={mm} $ passes the droop with little loss
xmb1 blb1 mux1_n blb_mx vdd sg13_lv_pmos w=0.50u l=0.13u mm_ok={mm} $ passes the droop with little loss

* write select
xw0 wbl wsel0 bl0 vss sg13_lv_nmos w=0.60u l=0.13u mm_ok={mm} $ in series with the driver, overpowers the cell pull-up
xwb0 wblb wsel0 blb0 vss sg13_lv_nmos w=0.60u l=0.13u mm_ok={mm} $ in series with the driver, overpowers the cell pull-up
xw1 wbl wsel1 bl1 vss sg13_lv_nmos w=0.60u l=0.13u mm_ok={mm} $ in series with the driver, overpowers the cell pull-up
xwb1 wblb wsel1 blb1 vss sg13_lv_nmos w=0.60u l=0.13u mm_ok={mm} $ in series with the driver, overpowers the cell pull-up
.ends precharge_mux
