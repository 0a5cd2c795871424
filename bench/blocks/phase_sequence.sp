phase sequence of the sequencer and phase driver over eight slice loads
.include ../../netlist/sequencer.sp
.include ../../netlist/phase_driver.sp
.include ../../netlist/row_decoder.sp
.include ../../netlist/replica_column.sp
.include ../other_slices.sp
.include phase_loads.sp

* supplies, the phase driver on its own
vsup vdd 0 {vdd}
vpd vdd_pd 0 {vdd}
vdig vddd 0 {vddd}

* clock, rising at 2.5 ns + k 10 ns
vclk clk_src 0 pulse(0 {vddd} 2.5n 60p 60p 4.94n 10n)
rclk clk_src clk 1k

* reset released with the clock high (4 ns), asserted again and released with it low (59, 61 ns)
vrst rst_src 0 pwl(0 0 4n 0 4.06n {vddd} 59n {vddd} 59.06n 0 61n 0 61.06n {vddd})
rrst rst_src rst_n 1k

* cycles: 12.5 idle, 22.5 write 11, 32.5 read 11, 42.5 read 20 without done, 52.5 read 20,
* 62.5 held off by the second reset, 72.5 read 11
vce ce_src 0 pwl(0 0 19.5n 0 19.56n {vddd})
rce ce_src ce 1k
vwe we_src 0 pwl(0 0 19.5n 0 19.56n {vddd} 29.5n {vddd} 29.56n 0)
rwe we_src we 1k
va0 a0_src 0 pwl(0 {vddd} 39.5n {vddd} 39.56n 0 59.5n 0 59.56n {vddd})
ra0 a0_src a0 1k
va1 a1_src 0 pwl(0 {vddd} 39.5n {vddd} 39.56n 0 59.5n 0 59.56n {vddd})
ra1 a1_src a1 1k
va2 a2_src 0 pwl(0 0 39.5n 0 39.56n {vddd} 59.5n {vddd} 59.56n 0)
ra2 a2_src a2 1k
va3 a3_src 0 pwl(0 {vddd} 39.5n {vddd} 39.56n 0 59.5n 0 59.56n {vddd})
ra3 a3_src a3 1k
va4 a4_src 0 pwl(0 0 39.5n 0 39.56n {vddd} 59.5n {vddd} 59.56n 0)
ra4 a4_src a4 1k
vd1 d1_src 0 {vddd}
rd0 d1_src d0 1k
rd2 d1_src d2 1k
rd5 d1_src d5 1k
rd7 d1_src d7 1k
rd1 0 d1 1k
rd3 0 d3 1k
rd4 0 d4 1k
rd6 0 d6 1k

* replica flag withheld for the read at 42.5 ns through a kit and gate
vgate gate_src 0 pwl(0 {vdd} 39.5n {vdd} 39.56n 0 49.5n 0 49.56n {vdd})
rgate gate_src done_gate 1k
xgate rbl_done rbl_flag done_gate vdd 0 sg13g2_and2_2

* sequencer
xseq clk rst_n ce we a0 a1 a2 a3 a4 d0 d1 d2 d3 d4 d5 d6 d7 done
+ a_q0 a_q1 a_q2 a_q3 a_q4 d_q0 d_q1 d_q2 d_q3 d_q4 d_q5 d_q6 d_q7
+ az_req wl_req rd_req wr_req lat_req pre_req vddd 0 sequencer

* phase driver
xpd az_req wl_req rd_req wr_req lat_req pre_req a_q0 rbl_done done
+ pre_n eq_n mux0_n mux1_n az azb iso sa_en dlat wr_en wsel0 wsel1 pdec_en wl_en rwl rpre_n vdd_pd 0 phase_driver

* eight slices and 51.2 um of wire on every line
xothers pre_n eq_n mux0_n mux1_n az azb iso sa_en dlat wr_en wsel0 wsel1 vdd 0 other_slices count=8
xd0 d_q0 vdd 0 d_load
xd1 d_q1 vdd 0 d_load
xd2 d_q2 vdd 0 d_load
xd3 d_q3 vdd 0 d_load
xd4 d_q4 vdd 0 d_load
xd5 d_q5 vdd 0 d_load
xd6 d_q6 vdd 0 d_load
xd7 d_q7 vdd 0 d_load

* row decoder and word lines
xrd a_q1 a_q2 a_q3 a_q4 pdec_en wl_en
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 row_decoder
xwpe pdec_en 0 cparasitic c=5.12f
xwwe wl_en 0 cparasitic c=5.12f
xl0 wl0 vdd 0 wl_load
xl1 wl1 vdd 0 wl_load
xl2 wl2 vdd 0 wl_load
xl3 wl3 vdd 0 wl_load
xl4 wl4 vdd 0 wl_load
xl5 wl5 vdd 0 wl_load
xl6 wl6 vdd 0 wl_load
xl7 wl7 vdd 0 wl_load
xl8 wl8 vdd 0 wl_load
xl9 wl9 vdd 0 wl_load
xl10 wl10 vdd 0 wl_load
xl11 wl11 vdd 0 wl_load
xl12 wl12 vdd 0 wl_load
xl13 wl13 vdd 0 wl_load
xl14 wl14 vdd 0 wl_load
xl15 wl15 vdd 0 wl_load

* replica column, eight cells (RCNT = 3)
xrep rwl rpre_n vdd vdd rbl rbl_flag vdd 0 replica_column

.ic v(done)=0 v(xpd.vb_az)={vdd} v(xpd.vb_iso)={vdd} v(xpd.vb_sa)={vdd}

* the sparse solver found no operating point at ss and -40 C; KLU does
.options klu

.control
save clk rst_n az_req wl_req pre_req pre_n eq_n mux0_n mux1_n az azb iso sa_en dlat wr_en wsel0 wsel1
+ pdec_en wl_en rwl rpre_n rbl_done done wl5 wl10 vdd vpd#branch
tran 5p 80n
let vh = v(vdd)[0] / 2
let vlevel = v(vdd)[0]

* reset: precharge and az held, released only after the first falling edge
meas tran reset_pre_release when v(pre_n)=$&vh rise=1
meas tran reset_az_min min v(az) from=3n to=12n
meas tran reset_wl_en_max max v(wl_en) from=0 to=12n

* idle at 12.5 ns: amplifier latched, precharge back on
meas tran idle_az_fall when v(az)=$&vh fall=1 td=12.5n
meas tran idle_iso_fall when v(iso)=$&vh fall=1 td=12.5n
meas tran idle_sa_rise when v(sa_en)=$&vh rise=1 td=12.5n
meas tran idle_pre_on when v(pre_n)=$&vh fall=1 td=12.5n
meas tran idle_wl_en_max max v(wl_en) from=12.5n to=17.5n

* write at 22.5 ns
meas tran wr_eq_off when v(eq_n)=$&vh rise=1 td=22.5n
meas tran wr_mux0_off when v(mux0_n)=$&vh rise=1 td=22.5n
meas tran wr_mux1_off when v(mux1_n)=$&vh rise=1 td=22.5n
meas tran wr_en_on when v(wr_en)=$&vh rise=1 td=22.5n
meas tran wr_az_fall when v(az)=$&vh fall=1 td=22.5n
meas tran wr_iso_fall when v(iso)=$&vh fall=1 td=22.5n
meas tran wr_sa_rise when v(sa_en)=$&vh rise=1 td=22.5n
meas tran wr_wl_rise when v(wl5)=$&vh rise=1 td=22.5n
meas tran wr_done when v(rbl_done)=$&vh rise=1 td=22.5n
meas tran wr_wl_fall when v(wl5)=$&vh fall=1 td=22.5n
meas tran wr_en_off when v(wr_en)=$&vh fall=1 td=22.5n
meas tran wr_pre_on when v(pre_n)=$&vh fall=1 td=22.5n

* read at 32.5 ns
meas tran rd_clk when v(clk)=$&vh rise=1 td=32n
meas tran rd_req when v(wl_req)=$&vh rise=1 td=32.5n
meas tran rd_eq_off when v(eq_n)=$&vh rise=1 td=32.5n
meas tran rd_mux0_off when v(mux0_n)=$&vh rise=1 td=32.5n
meas tran rd_az_fall when v(az)=$&vh fall=1 td=32.5n
meas tran rd_pdec_rise when v(pdec_en)=$&vh rise=1 td=32.5n
meas tran rd_wl_en_rise when v(wl_en)=$&vh rise=1 td=32.5n
meas tran rd_wl_rise when v(wl5)=$&vh rise=1 td=32.5n
meas tran rd_rwl_rise when v(rwl)=$&vh rise=1 td=32.5n
meas tran rd_done when v(rbl_done)=$&vh rise=1 td=32.5n
meas tran rd_iso_fall when v(iso)=$&vh fall=1 td=32.5n
meas tran rd_sa_rise when v(sa_en)=$&vh rise=1 td=32.5n
meas tran rd_dlat_rise when v(dlat)=$&vh rise=1 td=32.5n
meas tran rd_wl_en_fall when v(wl_en)=$&vh fall=1 td=32.5n
meas tran rd_wl_fall when v(wl5)=$&vh fall=1 td=32.5n
meas tran rd_pre_on when v(pre_n)=$&vh fall=1 td=32.5n
meas tran rd_eq_on when v(eq_n)=$&vh fall=1 td=32.5n
meas tran rd_mux0_on when v(mux0_n)=$&vh fall=1 td=32.5n
meas tran rd_dlat_fall when v(dlat)=$&vh fall=1 td=37.5n
meas tran rd_sa_fall when v(sa_en)=$&vh fall=1 td=37.5n
meas tran rd_iso_rise when v(iso)=$&vh rise=1 td=37.5n
meas tran rd_az_rise when v(az)=$&vh rise=1 td=37.5n
meas tran rd_pre_off when v(pre_n)=$&vh rise=1 td=37.5n
meas tran rd_az_level max v(az) from=38n to=42.5n
meas tran rd_iso_level max v(iso) from=38n to=42.5n
meas tran rd_sa_level max v(sa_en) from=33n to=37.5n
meas tran rd_wl_other max v(wl10) from=22.5n to=42.5n

* read at 42.5 ns without done, precharge held through the low phase, then a good read
meas tran to_sa_max max v(sa_en) from=42.5n to=47.5n
meas tran to_pre_max max v(pre_n) from=49n to=52.5n
meas tran to_wl_fall when v(wl10)=$&vh fall=1 td=47.5n
meas tran next_done when v(rbl_done)=$&vh rise=1 td=52.5n
meas tran next_sa_rise when v(sa_en)=$&vh rise=1 td=52.5n

* second reset, released with the clock low: 62.5 ns held off, 72.5 ns read
meas tran reset2_wl_en_max max v(wl_en) from=59n to=72.5n
meas tran reset2_pre_release when v(pre_n)=$&vh rise=1 td=67.5n
meas tran reset2_sa_rise when v(sa_en)=$&vh rise=1 td=72.5n

* phase driver supply energy over the idle, write and read cycles
meas tran idle_charge integ i(vpd) from=12.5n to=22.5n
meas tran write_charge integ i(vpd) from=22.5n to=32.5n
meas tran read_charge integ i(vpd) from=32.5n to=42.5n

* orderings in ps, each positive when its "then" holds
let rd_eq_to_az_ps = (rd_az_fall - rd_eq_off) * 1e12
let rd_mux_to_az_ps = (rd_az_fall - rd_mux0_off) * 1e12
let rd_az_to_wl_en_ps = (rd_wl_en_rise - rd_az_fall) * 1e12
let rd_rwl_lead_ps = (rd_wl_rise - rd_rwl_rise) * 1e12
let rd_done_to_iso_ps = (rd_iso_fall - rd_done) * 1e12
let rd_iso_to_sa_ps = (rd_sa_rise - rd_iso_fall) * 1e12
let rd_done_to_sa_ps = (rd_sa_rise - rd_done) * 1e12
let rd_sa_to_dlat_ps = (rd_dlat_rise - rd_sa_rise) * 1e12
let rd_done_to_wl_en_fall_ps = (rd_wl_en_fall - rd_done) * 1e12
let rd_done_to_wl_fall_ps = (rd_wl_fall - rd_done) * 1e12
let rd_sa_to_pre_ps = (rd_pre_on - rd_sa_rise) * 1e12
let rd_sa_to_eq_ps = (rd_eq_on - rd_sa_rise) * 1e12
let rd_iso_to_pre_ps = (rd_pre_on - rd_iso_fall) * 1e12
let rd_iso_to_mux_ps = (rd_mux0_on - rd_iso_fall) * 1e12
let rd_iso_to_eq_ps = (rd_eq_on - rd_iso_fall) * 1e12
let rd_dlat_to_sa_fall_ps = (rd_sa_fall - rd_dlat_fall) * 1e12
let rd_sa_to_iso_rise_ps = (rd_iso_rise - rd_sa_fall) * 1e12
let rd_iso_to_az_rise_ps = (rd_az_rise - rd_iso_rise) * 1e12
let rd_az_to_pre_off_ps = (rd_pre_off - rd_az_rise) * 1e12
let rd_clk_to_req_ns = (rd_req - rd_clk) * 1e9
let rd_clk_to_az_ns = (rd_az_fall - rd_clk) * 1e9
let rd_clk_to_wl_ns = (rd_wl_rise - rd_clk) * 1e9
let rd_clk_to_sa_ns = (rd_sa_rise - rd_clk) * 1e9
let wr_eq_to_az_ps = (wr_az_fall - wr_eq_off) * 1e12
let wr_mux0_to_az_ps = (wr_az_fall - wr_mux0_off) * 1e12
let wr_mux1_to_az_ps = (wr_az_fall - wr_mux1_off) * 1e12
let wr_az_to_iso_ps = (wr_iso_fall - wr_az_fall) * 1e12
let wr_iso_to_sa_ps = (wr_sa_rise - wr_iso_fall) * 1e12
let wr_done_to_wl_fall_ps = (wr_wl_fall - wr_done) * 1e12
let wr_en_off_to_pre_ps = (wr_pre_on - wr_en_off) * 1e12
let idle_az_to_iso_ps = (idle_iso_fall - idle_az_fall) * 1e12
let idle_sa_to_pre_ps = (idle_pre_on - idle_sa_rise) * 1e12
let reset_release_after_edge_ps = (reset_pre_release - 7.5e-9) * 1e12
let reset2_release_after_edge_ps = (reset2_pre_release - 67.5e-9) * 1e12
let idle_energy_fj = -idle_charge * vlevel * 1e15
let write_energy_fj = -write_charge * vlevel * 1e15
let read_energy_fj = -read_charge * vlevel * 1e15
let az_boost_mv = (rd_az_level - vlevel) * 1e3
let iso_boost_mv = (rd_iso_level - vlevel) * 1e3
let sa_boost_mv = (rd_sa_level - vlevel) * 1e3
print rd_eq_to_az_ps rd_mux_to_az_ps rd_az_to_wl_en_ps rd_rwl_lead_ps rd_done_to_iso_ps rd_iso_to_sa_ps
print rd_done_to_sa_ps rd_sa_to_dlat_ps rd_done_to_wl_en_fall_ps rd_done_to_wl_fall_ps rd_sa_to_pre_ps rd_sa_to_eq_ps
print rd_iso_to_pre_ps rd_iso_to_mux_ps rd_iso_to_eq_ps
print rd_dlat_to_sa_fall_ps rd_sa_to_iso_rise_ps rd_iso_to_az_rise_ps rd_az_to_pre_off_ps
print rd_clk_to_req_ns rd_clk_to_az_ns rd_clk_to_wl_ns rd_clk_to_sa_ns
print wr_eq_to_az_ps wr_mux0_to_az_ps wr_mux1_to_az_ps wr_az_to_iso_ps wr_iso_to_sa_ps
print wr_done_to_wl_fall_ps wr_en_off_to_pre_ps idle_az_to_iso_ps idle_sa_to_pre_ps
print idle_energy_fj write_energy_fj read_energy_fj
print reset_release_after_edge_ps reset2_release_after_edge_ps az_boost_mv iso_boost_mv sa_boost_mv
.endc
.end
