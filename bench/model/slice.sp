model parameters of the sense slice and its column
.include ../../netlist/column.sp
.include ../../netlist/sense_slice.sp

.param vb={vdd+0.27}

vsup vdd 0 {vdd}
vcol vddc 0 {vdd}

* columns: row 1 holds 0 and row 0 holds 1 in column 0, the rest alternate, column 1 the complement
xc0 bl0 blb0 wl0 wl1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vddc 0 column
xc1 bl1 blb1 wl0 wl1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vddc 0 column
.ic v(xc0.xr0.q)={vdd} v(xc0.xr0.qb)=0 v(xc0.xr1.q)=0 v(xc0.xr1.qb)={vdd}
.ic v(xc0.xr2.q)=0 v(xc0.xr2.qb)={vdd} v(xc0.xr3.q)={vdd} v(xc0.xr3.qb)=0
.ic v(xc0.xr4.q)=0 v(xc0.xr4.qb)={vdd} v(xc0.xr5.q)={vdd} v(xc0.xr5.qb)=0
.ic v(xc0.xr6.q)=0 v(xc0.xr6.qb)={vdd} v(xc0.xr7.q)={vdd} v(xc0.xr7.qb)=0
.ic v(xc0.xr8.q)=0 v(xc0.xr8.qb)={vdd} v(xc0.xr9.q)={vdd} v(xc0.xr9.qb)=0
.ic v(xc0.xr10.q)=0 v(xc0.xr10.qb)={vdd} v(xc0.xr11.q)={vdd} v(xc0.xr11.qb)=0
.ic v(xc0.xr12.q)=0 v(xc0.xr12.qb)={vdd} v(xc0.xr13.q)={vdd} v(xc0.xr13.qb)=0
.ic v(xc0.xr14.q)=0 v(xc0.xr14.qb)={vdd} v(xc0.xr15.q)={vdd} v(xc0.xr15.qb)=0
.ic v(xc1.xr0.q)=0 v(xc1.xr0.qb)={vdd} v(xc1.xr1.q)={vdd} v(xc1.xr1.qb)=0
.ic v(xc1.xr2.q)={vdd} v(xc1.xr2.qb)=0 v(xc1.xr3.q)=0 v(xc1.xr3.qb)={vdd}
.ic v(xc1.xr4.q)={vdd} v(xc1.xr4.qb)=0 v(xc1.xr5.q)=0 v(xc1.xr5.qb)={vdd}
.ic v(xc1.xr6.q)={vdd} v(xc1.xr6.qb)=0 v(xc1.xr7.q)=0 v(xc1.xr7.qb)={vdd}
.ic v(xc1.xr8.q)={vdd} v(xc1.xr8.qb)=0 v(xc1.xr9.q)=0 v(xc1.xr9.qb)={vdd}
.ic v(xc1.xr10.q)={vdd} v(xc1.xr10.qb)=0 v(xc1.xr11.q)=0 v(xc1.xr11.qb)={vdd}
.ic v(xc1.xr12.q)={vdd} v(xc1.xr12.qb)=0 v(xc1.xr13.q)=0 v(xc1.xr13.qb)={vdd}
.ic v(xc1.xr14.q)={vdd} v(xc1.xr14.qb)=0 v(xc1.xr15.q)=0 v(xc1.xr15.qb)={vdd}

.ic v(xs.xdl.q_int)=0 v(xs.xdl.qb_int)={vdd}

* word lines, rest of the 25 fF line as wire
vwl0 wl0_src 0 pulse(0 {vdd} 16.05n 60p 60p 0.69n 20n)
rwl0 wl0_src wl0 1k
xwwl0 wl0 0 cparasitic c=24f
vwl1 wl1_src 0 pulse(0 {vdd} 6.05n 60p 60p 0.44n 20n)
rwl1 wl1_src wl1 1k
xwwl1 wl1 0 cparasitic c=24f

* phase lines as the phase driver orders them, clock edges at 5, 10, 15, 20 and 25 ns
vpre pre_src 0 pulse(0 {vdd} 1.25n 60p 60p 5.34n 10n)
rpre pre_src pre_n 1k
veq eq_src 0 pulse(0 {vdd} 5.8n 60p 60p 0.79n 10n)
req eq_src eq_n 1k
vmux0 mux0_src 0 0
rmux0 mux0_src mux0_n 1k
vmux1 mux1_src 0 pulse(0 {vdd} 5.8n 60p 60p 0.79n 10n)
rmux1 mux1_src mux1_n 1k
vaz az_src 0 pulse({vb} 0 5.9n 60p 60p 5.14n 10n)
raz az_src az 1k
vazb azb_src 0 pulse(0 {vdd} 5.9n 60p 60p 5.14n 10n)
razb azb_src azb 1k
viso iso_src 0 pulse({vb} 0 6.60n 60p 60p 4.34n 10n)
riso iso_src iso 1k
vsaen saen_src 0 pulse(0 {vb} 6.70n 60p 60p 4.14n 10n)
rsaen saen_src sa_en 1k
vdlat dlat_src 0 pulse(0 {vdd} 6.80n 60p 60p 3.94n 10n)
rdlat dlat_src dlat 1k

* no write
vwr wr_src 0 0
rwr wr_src wr_en 1k
rws0 wr_src wsel0 1k
rws1 wr_src wsel1 1k
rd wr_src d 1k

xs bl0 blb0 bl1 blb1 pre_n eq_n mux0_n mux1_n wsel0 wsel1 wr_en d az azb iso sa_en dlat q vdd 0 sense_slice

* q load: wire and a flip-flop pin
xwq q 0 cparasitic c=10f
xff ffq 0 q vdd vdd 0 sg13g2_dfrbpq_1

* a third column with both bitlines held at the supply gives the cell current of row 0
xc2 bl2 blb2 wl0h 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vddc 0 column
.ic v(xc2.xr0.q)={vdd} v(xc2.xr0.qb)=0
vheldbl bl2 0 {vdd}
vheldblb blb2 0 {vdd}
rwl0h wl0_src wl0h 1k
xwwl0h wl0h 0 cparasitic c=24f

.options reltol=1e-4
.control
save v(vdd) v(wl0) v(iso) v(sa_en) v(q) v(xs.bl_mx) v(xs.blb_mx) v(xs.sa_out) v(xs.sa_outb)
+ v(xs.xsa.in1) v(xs.xsa.in2) i(vheldblb)
tran 5p 19n
let vs = v(vdd)[0]
let half = 0.5 * vs
let split = v(xs.bl_mx) - v(xs.blb_mx)
let input_split = v(xs.xsa.in1) - v(xs.xsa.in2)
let output_split = v(xs.sa_out) - v(xs.sa_outb)
let output_abs = abs(output_split)

* second read, a 1 from row 0 of column 0; references before its az falls
meas tran split_ref find split at=15.75n
meas tran input_ref find input_split at=15.75n
meas tran output_ref find output_split at=15.75n

* bitline split after the word line, and the held column's cell current
meas tran t_wl when v(wl0)=$&half rise=1
let at1 = t_wl + 50p
let at2 = t_wl + 100p
let at3 = t_wl + 200p
let at4 = t_wl + 300p
let at5 = t_wl + 400p
let at6 = t_wl + 500p
meas tran split_1 find split at=$&at1
meas tran split_2 find split at=$&at2
meas tran split_3 find split at=$&at3
meas tran split_4 find split at=$&at4
meas tran split_5 find split at=$&at5
meas tran split_6 find split at=$&at6
let cell_at = t_wl + 150p
meas tran cell_current find i(vheldblb) at=$&cell_at

* coupling and pre-gain at isolation
meas tran t_iso when v(iso)=$&half fall=2
meas tran split_iso find split at=t_iso
meas tran input_iso find input_split at=t_iso
meas tran output_iso find output_split at=t_iso

* regeneration from sa_en to a full split, then the data latch
meas tran t_saen when v(sa_en)=$&half rise=2
meas tran output_saen find output_abs at=t_saen
let grow_from = 2 * output_saen
let grow_to = 0.9 * vs
meas tran t_grow when output_abs=$&grow_from rise=1 from=t_saen
meas tran t_full when output_abs=$&grow_to rise=1 from=t_saen
meas tran t_q when v(q)=$&half rise=1 from=t_saen

let ps = 1e12
let mv = 1e3
let wl_to_iso_ps = (t_iso - t_wl) * ps
let wl_to_saen_ps = (t_saen - t_wl) * ps
let split_50ps_mv = (split_1 - split_ref) * mv
let split_100ps_mv = (split_2 - split_ref) * mv
let split_200ps_mv = (split_3 - split_ref) * mv
let split_300ps_mv = (split_4 - split_ref) * mv
let split_400ps_mv = (split_5 - split_ref) * mv
let split_500ps_mv = (split_6 - split_ref) * mv
let cell_current_ua = abs(cell_current) * 1e6
let coupling = (input_iso - input_ref) / (split_iso - split_ref)
let pre_gain = (output_iso - output_ref) / (input_iso - input_ref)
let output_saen_mv = output_saen * mv
let grow_ps = (t_full - t_grow) * ps
let full_ps = (t_full - t_saen) * ps
let latch_ps = (t_q - t_full) * ps
let saen_to_q_ps = (t_q - t_saen) * ps
echo "wl_to_iso_ps = $&wl_to_iso_ps"
echo "wl_to_saen_ps = $&wl_to_saen_ps"
echo "split_50ps_mv = $&split_50ps_mv"
echo "split_100ps_mv = $&split_100ps_mv"
echo "split_200ps_mv = $&split_200ps_mv"
echo "split_300ps_mv = $&split_300ps_mv"
echo "split_400ps_mv = $&split_400ps_mv"
echo "split_500ps_mv = $&split_500ps_mv"
echo "cell_current_ua = $&cell_current_ua"
echo "coupling = $&coupling"
echo "pre_gain = $&pre_gain"
echo "output_saen_mv = $&output_saen_mv"
echo "grow_ps = $&grow_ps"
echo "full_ps = $&full_ps"
echo "latch_ps = $&latch_ps"
echo "saen_to_q_ps = $&saen_to_q_ps"
.endc
.end
