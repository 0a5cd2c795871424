offset_split: offset of the auto-zeroed amplifier with the kit's mismatch on for one device group
* Run with --at group=1,2,3,4,5,6,7 and samples at tt. Group 1 is the inverter pair, 2 the
* auto-zero switches with their dummies, 3 the isolation switches, 4 the cross-coupling
* switches, 5 the coupling capacitors, 6 precharge with equaliser and mux, and 7 everything
* else: the slice's write driver and data latch with the mismatch that stays on outside the
* slice. The columns, replica, phase driver, other slices and kit cells keep their mismatch in
* every group, since their subcircuits carry no switch; group 7 alone holds them with the
* slice's own rest, so it bounds what they add to each of the other six.
.include ../../netlist/sense_slice.sp
.include ../offset_bench.sp
.param span=60
xs bl0 blb0 bl1 blb1 pre_n eq_n mux0_n mux1_n wsel0 wsel1 wr_en d az azb iso sa_en dlat q vdd 0 sense_slice
+ mm_inv={group==1} mm_az={group==2} mm_iso={group==3} mm_cc={group==4} mm_cap={group==5}
+ mm_pm={group==6} mm_rest={group==7}
.end
