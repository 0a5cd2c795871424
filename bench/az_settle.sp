auto-zero settling from power-up and from both latched states
.include ../netlist/column.sp
.include ../netlist/sense_slice.sp
.include ../netlist/phase_driver.sp
.include ../netlist/row_decoder.sp
.include ../netlist/replica_column.sp
.include other_slices.sp

* one slice with its two columns and its q load
.subckt slice_case pre_n eq_n mux0_n mux1_n wsel0 wsel1 wr_en az azb iso sa_en dlat wl0 vdd vddc vss
xc0 bl0 blb0 wl0 vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vddc vss column
xc1 bl1 blb1 wl0 vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vddc vss column
xs bl0 blb0 bl1 blb1 pre_n eq_n mux0_n mux1_n wsel0 wsel1 wr_en vss az azb iso sa_en dlat q vdd vss sense_slice
xwq q vss cparasitic c=10f
xff ffq vss q vdd vdd vss sg13g2_dfrbpq_1
.ends slice_case


* The supply and every block start from 0 V with no initial condition on the
* amplifier. The first auto-zero phase (reset) is judged 4.8 ns after the supply
* is up, the second after one read, at the falling edge at 10 ns. Auto-zero is
* then held past the 15 ns rising edge so that each input reaches its settled value.
vsup vdd 0 pwl(0 0 0.3n {vdd})
vcol vddc 0 {vdd}

* sequencer outputs through kit buffers, switching at 5.6 and 10.6 ns
vazr azr_src 0 pwl(0 {vdd} 5.6n {vdd} 5.66n 0 10.6n 0 10.66n {vdd})
vwlr wlr_src 0 pwl(0 0 5.6n 0 5.66n {vdd} 10.6n {vdd} 10.66n 0)
vprr prr_src 0 pwl(0 {vdd} 0.9n {vdd} 0.96n 0)
vlow low 0 0
xbaz az_req azr_src vdd 0 sg13g2_buf_2
xbwl wl_req wlr_src vdd 0 sg13g2_buf_2
xbrd rd_req wlr_src vdd 0 sg13g2_buf_2
xbwr wr_req low vdd 0 sg13g2_buf_2
xblat lat_req low vdd 0 sg13g2_buf_2
xbpre pre_req prr_src vdd 0 sg13g2_buf_2
xba0 a_q0 low vdd 0 sg13g2_buf_2
xba1 a_q1 low vdd 0 sg13g2_buf_2
xba2 a_q2 low vdd 0 sg13g2_buf_2
xba3 a_q3 low vdd 0 sg13g2_buf_2
xba4 a_q4 low vdd 0 sg13g2_buf_2

* phase driver, replica and row 0
xpd az_req wl_req rd_req wr_req lat_req pre_req a_q0 rbl_done done
+ pre_n eq_n mux0_n mux1_n az azb iso sa_en dlat wr_en wsel0 wsel1 pdec_en wl_en rwl rpre_n vdd 0 phase_driver
xrep rwl rpre_n vdd vdd rbl rbl_done vdd 0 replica_column
xrd a_q1 a_q2 a_q3 a_q4 pdec_en wl_en
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 row_decoder
xwpe pdec_en 0 cparasitic c=5.12f
xwwe wl_en 0 cparasitic c=5.12f
xwl0 wl0 0 cparasitic c=22f
xwl1 wl1 0 cparasitic c=25f
xwl2 wl2 0 cparasitic c=25f
xwl3 wl3 0 cparasitic c=25f
xwl4 wl4 0 cparasitic c=25f
xwl5 wl5 0 cparasitic c=25f
xwl6 wl6 0 cparasitic c=25f
xwl7 wl7 0 cparasitic c=25f
xwl8 wl8 0 cparasitic c=25f
xwl9 wl9 0 cparasitic c=25f
xwl10 wl10 0 cparasitic c=25f
xwl11 wl11 0 cparasitic c=25f
xwl12 wl12 0 cparasitic c=25f
xwl13 wl13 0 cparasitic c=25f
xwl14 wl14 0 cparasitic c=25f
xwl15 wl15 0 cparasitic c=25f

* two slices reading opposite values, and the other six as load
xone pre_n eq_n mux0_n mux1_n wsel0 wsel1 wr_en az azb iso sa_en dlat wl0 vdd vddc 0 slice_case
xzero pre_n eq_n mux0_n mux1_n wsel0 wsel1 wr_en az azb iso sa_en dlat wl0 vdd vddc 0 slice_case
xload pre_n eq_n mux0_n mux1_n az azb iso sa_en dlat wr_en wsel0 wsel1 vdd 0 other_slices count=6

* row 0 of column 0 holds 1 in slice one and 0 in slice zero, column 1 the complement
.ic v(xone.xc0.xr0.q)={vdd} v(xone.xc0.xr0.qb)=0 v(xone.xc0.xr1.q)={vdd} v(xone.xc0.xr1.qb)=0
.ic v(xone.xc0.xr2.q)=0 v(xone.xc0.xr2.qb)={vdd} v(xone.xc0.xr3.q)={vdd} v(xone.xc0.xr3.qb)=0
.ic v(xone.xc0.xr4.q)=0 v(xone.xc0.xr4.qb)={vdd} v(xone.xc0.xr5.q)={vdd} v(xone.xc0.xr5.qb)=0
.ic v(xone.xc0.xr6.q)=0 v(xone.xc0.xr6.qb)={vdd} v(xone.xc0.xr7.q)={vdd} v(xone.xc0.xr7.qb)=0
.ic v(xone.xc0.xr8.q)=0 v(xone.xc0.xr8.qb)={vdd} v(xone.xc0.xr9.q)={vdd} v(xone.xc0.xr9.qb)=0
.ic v(xone.xc0.xr10.q)=0 v(xone.xc0.xr10.qb)={vdd} v(xone.xc0.xr11.q)={vdd} v(xone.xc0.xr11.qb)=0
.ic v(xone.xc0.xr12.q)=0 v(xone.xc0.xr12.qb)={vdd} v(xone.xc0.xr13.q)={vdd} v(xone.xc0.xr13.qb)=0
.ic v(xone.xc0.xr14.q)=0 v(xone.xc0.xr14.qb)={vdd} v(xone.xc0.xr15.q)={vdd} v(xone.xc0.xr15.qb)=0
.ic v(xone.xc1.xr0.q)=0 v(xone.xc1.xr0.qb)={vdd} v(xone.xc1.xr1.q)=0 v(xone.xc1.xr1.qb)={vdd}
.ic v(xone.xc1.xr2.q)={vdd} v(xone.xc1.xr2.qb)=0 v(xone.xc1.xr3.q)=0 v(xone.xc1.xr3.qb)={vdd}
.ic v(xone.xc1.xr4.q)={vdd} v(xone.xc1.xr4.qb)=0 v(xone.xc1.xr5.q)=0 v(xone.xc1.xr5.qb)={vdd}
.ic v(xone.xc1.xr6.q)={vdd} v(xone.xc1.xr6.qb)=0 v(xone.xc1.xr7.q)=0 v(xone.xc1.xr7.qb)={vdd}
.ic v(xone.xc1.xr8.q)={vdd} v(xone.xc1.xr8.qb)=0 v(xone.xc1.xr9.q)=0 v(xone.xc1.xr9.qb)={vdd}
.ic v(xone.xc1.xr10.q)={vdd} v(xone.xc1.xr10.qb)=0 v(xone.xc1.xr11.q)=0 v(xone.xc1.xr11.qb)={vdd}
.ic v(xone.xc1.xr12.q)={vdd} v(xone.xc1.xr12.qb)=0 v(xone.xc1.xr13.q)=0 v(xone.xc1.xr13.qb)={vdd}
.ic v(xone.xc1.xr14.q)={vdd} v(xone.xc1.xr14.qb)=0 v(xone.xc1.xr15.q)=0 v(xone.xc1.xr15.qb)={vdd}
.ic v(xzero.xc0.xr0.q)=0 v(xzero.xc0.xr0.qb)={vdd} v(xzero.xc0.xr1.q)={vdd} v(xzero.xc0.xr1.qb)=0
.ic v(xzero.xc0.xr2.q)=0 v(xzero.xc0.xr2.qb)={vdd} v(xzero.xc0.xr3.q)={vdd} v(xzero.xc0.xr3.qb)=0
.ic v(xzero.xc0.xr4.q)=0 v(xzero.xc0.xr4.qb)={vdd} v(xzero.xc0.xr5.q)={vdd} v(xzero.xc0.xr5.qb)=0
.ic v(xzero.xc0.xr6.q)=0 v(xzero.xc0.xr6.qb)={vdd} v(xzero.xc0.xr7.q)={vdd} v(xzero.xc0.xr7.qb)=0
.ic v(xzero.xc0.xr8.q)=0 v(xzero.xc0.xr8.qb)={vdd} v(xzero.xc0.xr9.q)={vdd} v(xzero.xc0.xr9.qb)=0
.ic v(xzero.xc0.xr10.q)=0 v(xzero.xc0.xr10.qb)={vdd} v(xzero.xc0.xr11.q)={vdd} v(xzero.xc0.xr11.qb)=0
.ic v(xzero.xc0.xr12.q)=0 v(xzero.xc0.xr12.qb)={vdd} v(xzero.xc0.xr13.q)={vdd} v(xzero.xc0.xr13.qb)=0
.ic v(xzero.xc0.xr14.q)=0 v(xzero.xc0.xr14.qb)={vdd} v(xzero.xc0.xr15.q)={vdd} v(xzero.xc0.xr15.qb)=0
.ic v(xzero.xc1.xr0.q)={vdd} v(xzero.xc1.xr0.qb)=0 v(xzero.xc1.xr1.q)=0 v(xzero.xc1.xr1.qb)={vdd}
.ic v(xzero.xc1.xr2.q)={vdd} v(xzero.xc1.xr2.qb)=0 v(xzero.xc1.xr3.q)=0 v(xzero.xc1.xr3.qb)={vdd}
.ic v(xzero.xc1.xr4.q)={vdd} v(xzero.xc1.xr4.qb)=0 v(xzero.xc1.xr5.q)=0 v(xzero.xc1.xr5.qb)={vdd}
.ic v(xzero.xc1.xr6.q)={vdd} v(xzero.xc1.xr6.qb)=0 v(xzero.xc1.xr7.q)=0 v(xzero.xc1.xr7.qb)={vdd}
.ic v(xzero.xc1.xr8.q)={vdd} v(xzero.xc1.xr8.qb)=0 v(xzero.xc1.xr9.q)=0 v(xzero.xc1.xr9.qb)={vdd}
.ic v(xzero.xc1.xr10.q)={vdd} v(xzero.xc1.xr10.qb)=0 v(xzero.xc1.xr11.q)=0 v(xzero.xc1.xr11.qb)={vdd}
.ic v(xzero.xc1.xr12.q)={vdd} v(xzero.xc1.xr12.qb)=0 v(xzero.xc1.xr13.q)=0 v(xzero.xc1.xr13.qb)={vdd}
.ic v(xzero.xc1.xr14.q)={vdd} v(xzero.xc1.xr14.qb)=0 v(xzero.xc1.xr15.q)=0 v(xzero.xc1.xr15.qb)={vdd}
.ic v(xone.xs.xdl.set_n)={vdd} v(xone.xs.xdl.rst_n)={vdd} v(xone.xs.xdl.qb_int)={vdd} v(xzero.xs.xdl.set_n)={vdd} v(xzero.xs.xdl.rst_n)={vdd} v(xzero.xs.xdl.qb_int)=0
.ic v(done)=0

* switch, inverter current and gm at trip, on the real az line
vfix vfix 0 {vdd}
vgm vgm 0 {vdd}
xtrip tripf tripf vfix 0 sense_inv
esw swa 0 tripf 0 1
vdsw swa swb 10m
xsw swa swb az azb 0 az_switch
eho hold 0 tripf 0 1
ehi inp_src 0 tripf 0 1
vhi inp_src inp 5m
elo inm_src 0 tripf 0 1
vlo inm_src inm -5m
vop hold outp 0
vom hold outm 0
xgp inp outp vgm 0 sense_inv
xgm inm outm vgm 0 sense_inv

.control
save v(xone.xs.xsa.in1) v(xone.xs.xsa.in2) v(xzero.xs.xsa.in1) v(xzero.xs.xsa.in2)
+ v(xone.q) v(xzero.q) v(az) v(tripf) v(vdd) v(iso) v(sa_en) v(wl0) v(xone.xs.bl_mx) v(xone.xs.blb_mx)
+ v(xone.xs.sa_out) v(xone.xs.sa_outb) i(vdsw) i(vfix) i(vop) i(vom)
tran 5p 36n uic

meas tran o1_pup find v(xone.xs.xsa.in1) at=5.1n
meas tran o2_pup find v(xone.xs.xsa.in2) at=5.1n
meas tran z1_pup find v(xzero.xs.xsa.in1) at=5.1n
meas tran z2_pup find v(xzero.xs.xsa.in2) at=5.1n
meas tran o1_end find v(xone.xs.xsa.in1) at=15.75n
meas tran o2_end find v(xone.xs.xsa.in2) at=15.75n
meas tran z1_end find v(xzero.xs.xsa.in1) at=15.75n
meas tran z2_end find v(xzero.xs.xsa.in2) at=15.75n
meas tran o1_set find v(xone.xs.xsa.in1) at=35.75n
meas tran o2_set find v(xone.xs.xsa.in2) at=35.75n
meas tran z1_set find v(xzero.xs.xsa.in1) at=35.75n
meas tran z2_set find v(xzero.xs.xsa.in2) at=35.75n
meas tran q_one find v(xone.q) at=10.5n
meas tran q_zero find v(xzero.q) at=10.5n
meas tran vddv find v(vdd) at=5n
meas tran az_fall when v(az)=0.6 fall=1
meas tran az_rise when v(az)=0.6 rise=1 from=10n
meas tran az_level find v(az) at=15.5n
meas tran az_peak max v(az) from=10n to=15.75n
meas tran t_wl when v(wl0)=0.54 rise=1
meas tran t_iso when v(iso)=0.54 fall=1 from=5n
meas tran t_sa when v(sa_en)=0.54 rise=1 from=5n
meas tran blmx_sa find v(xone.xs.bl_mx) at=t_sa
meas tran blbmx_sa find v(xone.xs.blb_mx) at=t_sa
meas tran t_az_fall when v(az)=0.54 fall=1
meas tran iso_level find v(iso) at=15.5n
meas tran sa_level max v(sa_en) from=6n to=10n
meas tran i_sw find i(vdsw) at=15.5n
meas tran i_inv find i(vfix) at=15.5n
meas tran i_p find i(vop) at=15.5n
meas tran i_m find i(vom) at=15.5n
meas tran trip find v(tripf) at=15.5n

let err_powerup = 1000*max(max(abs(o1_pup - o1_set), abs(o2_pup - o2_set)), max(abs(z1_pup - z1_set), abs(z2_pup - z2_set)))
let err_one = 1000*max(abs(o1_end - o1_set), abs(o2_end - o2_set))
let err_zero = 1000*max(abs(z1_end - z1_set), abs(z2_end - z2_set))
let settle_error_mv = max(err_powerup, max(err_one, err_zero))
let az_window_ns = 1e9*(15.75e-9 - az_rise)
let powerup_window_ns = 1e9*(az_fall - 0.3e-9)
let switch_kohm = 10e-3/abs(i_sw)/1000
let inverter_ua = 1e6*abs(i_inv)
let gm_us = 1e6*abs(i_p - i_m)/10e-3
let trip_mv = 1000*trip
let az_boost_mv = 1000*(az_level - vddv)
let read_one = q_one/vddv
let read_zero = q_zero/vddv
echo "settle_error_mv = $&settle_error_mv"
echo "settle_error_powerup_mv = $&err_powerup"
echo "settle_error_latched1_mv = $&err_one"
echo "settle_error_latched0_mv = $&err_zero"
echo "az_window_ns = $&az_window_ns"
echo "powerup_window_ns = $&powerup_window_ns"
echo "az_level_v = $&az_level"
echo "az_peak_v = $&az_peak"
echo "az_boost_mv = $&az_boost_mv"
echo "iso_level_v = $&iso_level"
echo "sa_en_peak_v = $&sa_level"
let wl_to_iso_ps = 1e12*(t_iso - t_wl)
let az_to_wl_ps = 1e12*(t_wl - t_az_fall)
let blmx_diff_sa_mv = 1000*(blmx_sa - blbmx_sa)
echo "wl_to_iso_ps = $&wl_to_iso_ps"
echo "az_to_wl_ps = $&az_to_wl_ps"
echo "blmx_diff_sa_mv = $&blmx_diff_sa_mv"
echo "switch_kohm = $&switch_kohm"
echo "inverter_ua = $&inverter_ua"
echo "gm_us = $&gm_us"
echo "trip_mv = $&trip_mv"
echo "q_latched1_rel = $&read_one"
echo "q_latched0_rel = $&read_zero"
.endc
.end
