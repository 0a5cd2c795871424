model parameters of the sense path, one slice behind the phase driver and replica
.include ../../netlist/column.sp
.include ../../netlist/phase_driver.sp
.include ../../netlist/replica_column.sp
.include ../../netlist/sense_slice.sp
.include ../other_slices.sp

vsup vdd 0 {vdd}
.options reltol=1e-3 noopiter klu

* columns, row 0 of column 0 holds the 1 read first and third, row 1 the 0 read second
xc0 bl0 blb0 wl0 wl1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 column
xc1 bl1 blb1 wl0 wl1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 column
.ic v(xc0.xr0.q)={vdd} v(xc0.xr0.qb)=0 v(xc1.xr0.q)=0 v(xc1.xr0.qb)={vdd}

* the other rows hold alternate data, which gives the operating point a definite state
.ic v(xc0.xr1.q)=0 v(xc0.xr1.qb)={vdd} v(xc1.xr1.q)={vdd} v(xc1.xr1.qb)=0
+ v(xc0.xr2.q)=0 v(xc0.xr2.qb)={vdd} v(xc1.xr2.q)={vdd} v(xc1.xr2.qb)=0
+ v(xc0.xr3.q)={vdd} v(xc0.xr3.qb)=0 v(xc1.xr3.q)=0 v(xc1.xr3.qb)={vdd}
+ v(xc0.xr4.q)=0 v(xc0.xr4.qb)={vdd} v(xc1.xr4.q)={vdd} v(xc1.xr4.qb)=0
+ v(xc0.xr5.q)={vdd} v(xc0.xr5.qb)=0 v(xc1.xr5.q)=0 v(xc1.xr5.qb)={vdd}
+ v(xc0.xr6.q)=0 v(xc0.xr6.qb)={vdd} v(xc1.xr6.q)={vdd} v(xc1.xr6.qb)=0
+ v(xc0.xr7.q)={vdd} v(xc0.xr7.qb)=0 v(xc1.xr7.q)=0 v(xc1.xr7.qb)={vdd}
+ v(xc0.xr8.q)=0 v(xc0.xr8.qb)={vdd} v(xc1.xr8.q)={vdd} v(xc1.xr8.qb)=0
+ v(xc0.xr9.q)={vdd} v(xc0.xr9.qb)=0 v(xc1.xr9.q)=0 v(xc1.xr9.qb)={vdd}
+ v(xc0.xr10.q)=0 v(xc0.xr10.qb)={vdd} v(xc1.xr10.q)={vdd} v(xc1.xr10.qb)=0
+ v(xc0.xr11.q)={vdd} v(xc0.xr11.qb)=0 v(xc1.xr11.q)=0 v(xc1.xr11.qb)={vdd}
+ v(xc0.xr12.q)=0 v(xc0.xr12.qb)={vdd} v(xc1.xr12.q)={vdd} v(xc1.xr12.qb)=0
+ v(xc0.xr13.q)={vdd} v(xc0.xr13.qb)=0 v(xc1.xr13.q)=0 v(xc1.xr13.qb)={vdd}
+ v(xc0.xr14.q)=0 v(xc0.xr14.qb)={vdd} v(xc1.xr14.q)={vdd} v(xc1.xr14.qb)=0
+ v(xc0.xr15.q)={vdd} v(xc0.xr15.qb)=0 v(xc1.xr15.q)=0 v(xc1.xr15.qb)={vdd}

* a third column with its bitlines held at the supply gives the cell current of row 1
xc2 bl2 blb2 0 wl1h 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 column
.ic v(xc2.xr1.q)=0 v(xc2.xr1.qb)={vdd}
vheldbl bl2 0 {vdd}
vheldblb blb2 0 {vdd}

* sequencer outputs through kit buffers, reads at 3, 13 and 23 ns
vazr azr_src 0 pwl(0 {vdd} 3.6n {vdd} 3.66n 0 8.6n 0 8.66n {vdd} 13.6n {vdd} 13.66n 0 18.6n 0 18.66n {vdd} 23.6n {vdd} 23.66n 0)
vwlr wlr_src 0 pwl(0 0 3.6n 0 3.66n {vdd} 8.6n {vdd} 8.66n 0 13.6n 0 13.66n {vdd} 18.6n {vdd} 18.66n 0 23.6n 0 23.66n {vdd})
vprr prr_src 0 pwl(0 {vdd} 1.6n {vdd} 1.66n 0)
vrow0 row0_src 0 pwl(0 0 3.6n 0 3.66n {vdd} 8.6n {vdd} 8.66n 0 23.6n 0 23.66n {vdd})
vrow1 row1_src 0 pwl(0 0 13.6n 0 13.66n {vdd} 18.6n {vdd} 18.66n 0)
vlow low 0 0
rsrc0 azr_src azr 500
rsrc1 wlr_src wlr 500
rsrc2 prr_src prr 500
rsrc3 row0_src row0 500
rsrc4 row1_src row1 500
xbaz az_req azr vdd 0 sg13g2_buf_2
xbwl wl_req wlr vdd 0 sg13g2_buf_2
xbrd rd_req wlr vdd 0 sg13g2_buf_2
xbwr wr_req low vdd 0 sg13g2_buf_2
xblat lat_req low vdd 0 sg13g2_buf_2
xbpre pre_req prr vdd 0 sg13g2_buf_2
xba0 a_q0 low vdd 0 sg13g2_buf_2

* phase driver, replica at RCNT = 3, and the rest of the eight slices
xpd az_req wl_req rd_req wr_req lat_req pre_req a_q0 rbl_done done
+ pre_n eq_n mux0_n mux1_n az azb iso sa_en dlat wr_en wsel0 wsel1 pdec_en wl_en rwl rpre_n vdd 0 phase_driver
.ic v(done)=0 v(xpd.vb_az)={vdd} v(xpd.vb_iso)={vdd} v(xpd.vb_sa)={vdd}
xrep rwl rpre_n vdd vdd rbl rbl_done vdd 0 replica_column
xothers pre_n eq_n mux0_n mux1_n az azb iso sa_en dlat wr_en wsel0 wsel1 vdd 0 other_slices count=7
xwpe pdec_en 0 cparasitic c=30f
xwwe wl_en 0 cparasitic c=45f

* rows 0 and 1 and the held column's row 1, each with the rest of its word line as wire
xrow0 wl0 wl_en row0 vdd 0 sg13g2_and2_2
xwwl0 wl0 0 cparasitic c=20f
xrow1 wl1 wl_en row1 vdd 0 sg13g2_and2_2
xwwl1 wl1 0 cparasitic c=20f
xrow1h wl1h wl_en row1 vdd 0 sg13g2_and2_2
xwwl1h wl1h 0 cparasitic c=20f

xs bl0 blb0 bl1 blb1 pre_n eq_n mux0_n mux1_n wsel0 wsel1 wr_en d az azb iso sa_en dlat q vdd 0 sense_slice
xwd d low vdd 0 sg13g2_buf_2

* q load, wire and a flip-flop pin
xwq q 0 cparasitic c=10f
xff ffq 0 q vdd vdd 0 sg13g2_dfrbpq_1

.control
save v(vdd) v(wl1) v(sa_en) v(q) v(xs.bl_mx) v(xs.blb_mx) v(xs.sa_out) v(xs.sa_outb)
+ v(xs.xsa.in1) v(xs.xsa.in2) i(vheldbl)
tran 10p 28.5n
let vs = v(vdd)[0]
let half = 0.5 * vs
let split = v(xs.blb_mx) - v(xs.bl_mx)
let input_split = v(xs.xsa.in1) - v(xs.xsa.in2)
let output_split = v(xs.sa_out) - v(xs.sa_outb)
let output_abs = abs(output_split)

* second read, the 0 of row 1; references before its az falls
meas tran split_ref find split at=13.6n
meas tran input_ref find input_split at=13.6n
meas tran output_ref find output_split at=13.6n

* bitline split 15 and 30 ps after the word line and at six even steps up to sa_en, and the held
* column's cell current
meas tran t_wl when v(wl1)=$&half rise=1
meas tran t_saen when v(sa_en)=$&half rise=1 td=13n
let step = (t_saen - t_wl) / 6
let early1 = t_wl + 15p
let early2 = t_wl + 30p
meas tran split_early1 find split at=$&early1
meas tran split_early2 find split at=$&early2
let at1 = t_wl + step
let at2 = t_wl + 2 * step
let at3 = t_wl + 3 * step
let at4 = t_wl + 4 * step
let at5 = t_wl + 5 * step
let at6 = t_saen
meas tran split_1 find split at=$&at1
meas tran split_2 find split at=$&at2
meas tran split_3 find split at=$&at3
meas tran split_4 find split at=$&at4
meas tran split_5 find split at=$&at5
meas tran split_6 find split at=$&at6
let cell_at = t_wl + step
meas tran cell_current find i(vheldbl) at=$&cell_at

* coupling and pre-gain at sa_en
meas tran input_saen find input_split at=t_saen
meas tran output_saen find output_split at=t_saen

* growth of the output split just after sa_en, and sa_en to q
let early = t_saen + 20p
let later = t_saen + 60p
meas tran output_early find output_abs at=$&early
meas tran output_later find output_abs at=$&later
meas tran t_q when v(q)=$&half fall=1 from=t_saen

* the third read turns q the other way
meas tran t_saen_rise when v(sa_en)=$&half rise=1 td=23n
meas tran t_q_rise when v(q)=$&half rise=1 from=t_saen_rise

let ps = 1e12
let mv = 1e3
let split_step_ps = step * ps
let split_1_mv = (split_1 - split_ref) * mv
let split_2_mv = (split_2 - split_ref) * mv
let split_3_mv = (split_3 - split_ref) * mv
let split_4_mv = (split_4 - split_ref) * mv
let split_5_mv = (split_5 - split_ref) * mv
let split_6_mv = (split_6 - split_ref) * mv
let cell_current_ua = abs(cell_current) * 1e6
let coupling = abs((input_saen - input_ref) / (split_6 - split_ref))
let pre_gain = abs((output_saen - output_ref) / (input_saen - input_ref))
let output_saen_mv = abs(output_saen - output_ref) * mv
let regen_tau_ps = 40 / ln(output_later / output_early)
let saen_to_q_fall_ps = (t_q - t_saen) * ps
let saen_to_q_rise_ps = (t_q_rise - t_saen_rise) * ps
let saen_to_q_ps = max(saen_to_q_fall_ps, saen_to_q_rise_ps)
let split_15ps_mv = (split_early1 - split_ref) * mv
let split_30ps_mv = (split_early2 - split_ref) * mv
echo "split_step_ps = $&split_step_ps"
echo "split_1_mv = $&split_1_mv"
echo "split_2_mv = $&split_2_mv"
echo "split_3_mv = $&split_3_mv"
echo "split_4_mv = $&split_4_mv"
echo "split_5_mv = $&split_5_mv"
echo "split_6_mv = $&split_6_mv"
echo "cell_current_ua = $&cell_current_ua"
echo "coupling = $&coupling"
echo "pre_gain = $&pre_gain"
echo "output_saen_mv = $&output_saen_mv"
echo "regen_tau_ps = $&regen_tau_ps"
echo "saen_to_q_fall_ps = $&saen_to_q_fall_ps"
echo "saen_to_q_rise_ps = $&saen_to_q_rise_ps"
echo "saen_to_q_ps = $&saen_to_q_ps"
echo "split_15ps_mv = $&split_15ps_mv"
echo "split_30ps_mv = $&split_30ps_mv"
.endc
.end
