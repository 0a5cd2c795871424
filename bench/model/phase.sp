model parameters of the sequencer, phase driver, row decoder and replica
.include ../../netlist/sequencer.sp
.include ../../netlist/phase_driver.sp
.include ../../netlist/row_decoder.sp
.include ../../netlist/replica_column.sp
.include ../other_slices.sp
.include ../blocks/phase_loads.sp

vsup vdd 0 {vdd}
vdig vddd 0 {vddd}

* clock rising at 2.5 ns + k 10 ns, reset released with it high at 4 ns
vclk clk_src 0 pulse(0 {vddd} 2.5n 60p 60p 4.94n 10n)
rclk clk_src clk 1k
vrst rst_src 0 pwl(0 0 4n 0 4.06n {vddd})
rrst rst_src rst_n 1k

* 12.5 ns idle, 22.5 ns read of address 11 (row 5)
vce ce_src 0 pwl(0 0 19.5n 0 19.56n {vddd})
rce ce_src ce 1k
rwe 0 we 1k
vhigh high_src 0 {vddd}
ra0 high_src a0 1k
ra1 high_src a1 1k
ra3 high_src a3 1k
ra2 0 a2 1k
ra4 0 a4 1k
rd0 0 d0 1k
rd1 0 d1 1k
rd2 0 d2 1k
rd3 0 d3 1k
rd4 0 d4 1k
rd5 0 d5 1k
rd6 0 d6 1k
rd7 0 d7 1k

xseq clk rst_n ce we a0 a1 a2 a3 a4 d0 d1 d2 d3 d4 d5 d6 d7 done
+ a_q0 a_q1 a_q2 a_q3 a_q4 d_q0 d_q1 d_q2 d_q3 d_q4 d_q5 d_q6 d_q7
+ az_req wl_req rd_req wr_req lat_req pre_req vddd 0 sequencer

xpd az_req wl_req rd_req wr_req lat_req pre_req a_q0 rbl_done done
+ pre_n eq_n mux0_n mux1_n az azb iso sa_en dlat wr_en wsel0 wsel1 pdec_en wl_en rwl rpre_n vdd 0 phase_driver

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
xrep rwl rpre_n vdd vdd rbl rbl_done vdd 0 replica_column

.ic v(done)=0 v(xpd.vb_az)={vdd} v(xpd.vb_iso)={vdd} v(xpd.vb_sa)={vdd}

* the sparse solver found no operating point at ss and -40 C; KLU does
.options klu reltol=1e-3

.control
* the cosim bridges would otherwise force trtol to 1
set xtrtol=7
save vdd clk wl_en wl5 rbl_done sa_en
tran 20p 26n
let vh = v(vdd)[0] / 2
meas tran t_clk when v(clk)=$&vh rise=1 td=22n
meas tran t_wl_en when v(wl_en)=$&vh rise=1 td=22.5n
meas tran t_wl when v(wl5)=$&vh rise=1 td=22.5n
meas tran t_done when v(rbl_done)=$&vh rise=1 td=22.5n
meas tran t_saen when v(sa_en)=$&vh rise=1 td=22.5n
let clock_to_wl_ps = (t_wl - t_clk) * 1e12
let wl_en_to_wl_ps = (t_wl - t_wl_en) * 1e12
let done_to_saen_ps = (t_saen - t_done) * 1e12
echo "clock_to_wl_ps = $&clock_to_wl_ps"
echo "wl_en_to_wl_ps = $&wl_en_to_wl_ps"
echo "done_to_saen_ps = $&done_to_saen_ps"
.endc
.end
