sense slice read, two real columns, opposite read first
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

.ic v(xs.xdl.set_n)={vdd} v(xs.xdl.rst_n)={vdd} v(xs.xdl.qb_int)={vdd}

* word lines, rest of the 25 fF line as wire
vwl0 wl0_src 0 pulse(0 {vdd} 16.05n 60p 60p 0.44n 20n)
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
viso iso_src 0 pulse({vb} 0 6.35n 60p 60p 4.59n 10n)
riso iso_src iso 1k
vsaen saen_src 0 pulse(0 {vb} 6.45n 60p 60p 4.39n 10n)
rsaen saen_src sa_en 1k
vdlat dlat_src 0 pulse(0 {vdd} 6.55n 60p 60p 4.19n 10n)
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

.control
save v(vdd) v(bl0) v(blb0) v(xs.sa_out) v(az) v(eq_n) v(wl0) v(iso) v(sa_en) v(q) v(xs.bl_mx) v(xs.blb_mx) v(xs.sa_out) v(xs.sa_outb) v(xs.xsa.in1) v(xs.xsa.in2) i(vsup) i(vcol)
tran 5p 25n
write slice_read.raw v(xs.bl_mx) v(xs.blb_mx) v(xs.sa_out) v(xs.sa_outb) v(sa_en) v(q)
meas tran vddv find v(vdd) at=1n

meas tran q_first find v(q) at=14n
meas tran q_second find v(q) at=24n

* reference before the second read's az falls
meas tran in1_ref find v(xs.xsa.in1) at=15.75n
meas tran in2_ref find v(xs.xsa.in2) at=15.75n
meas tran outb_ref find v(xs.sa_outb) at=15.75n
meas tran out_ref find v(xs.sa_out) at=15.75n
meas tran bl_ref find v(xs.bl_mx) at=15.75n
meas tran blb_ref find v(xs.blb_mx) at=15.75n

meas tran t_wl when v(wl0)=0.12 rise=1
meas tran in1_wl find v(xs.xsa.in1) at=t_wl
meas tran in2_wl find v(xs.xsa.in2) at=t_wl
meas tran out_wl find v(xs.sa_out) at=t_wl
meas tran outb_wl find v(xs.sa_outb) at=t_wl

meas tran t_iso when v(iso)=0.6 fall=2
meas tran in1_iso find v(xs.xsa.in1) at=t_iso
meas tran in2_iso find v(xs.xsa.in2) at=t_iso
meas tran out_iso find v(xs.sa_out) at=t_iso
meas tran outb_iso find v(xs.sa_outb) at=t_iso
meas tran bl_iso find v(xs.bl_mx) at=t_iso
meas tran blb_iso find v(xs.blb_mx) at=t_iso

meas tran t_saen when v(sa_en)=0.6 rise=2
meas tran bl_saen find v(xs.bl_mx) at=t_saen
meas tran blb_saen find v(xs.blb_mx) at=t_saen
let outdiff = v(xs.sa_out) - v(xs.sa_outb)
meas tran t_full when outdiff=0.9*vddv rise=1 from=t_saen

let isum = -(i(vsup) + i(vcol))
meas tran qsup integ isum from=15n to=25n
meas tran iaz avg isum from=20.5n to=25n

let trip_mv = 500*(out_ref + outb_ref)
let cm_step_mv = 500*((in1_wl + in2_wl) - (in1_ref + in2_ref))
let out_wl_dev_mv = 1000*max(abs(out_wl - out_ref), abs(outb_wl - outb_ref))
let dout = (out_iso - outb_iso) - (out_ref - outb_ref)
let dbl = (bl_iso - blb_iso) - (bl_ref - blb_ref)
let bl_diff_iso_mv = 1000*dbl
let din = (in1_iso - in2_iso) - (in1_ref - in2_ref)
let pregain_bl = dout/dbl
let pregain_in = dout/din
let coupling = din/dbl
let bl_diff_saen_mv = 1000*(bl_saen - blb_saen)
let regen_ps = 1e12*(t_full - t_saen)
let slice_energy_fj = 1e15*qsup*vddv
let az_current_ua = 1e6*iaz
let read_first = q_first/vddv
let read_second = q_second/vddv
echo "trip_mv = $&trip_mv"
echo "cm_step_mv = $&cm_step_mv"
echo "out_wl_dev_mv = $&out_wl_dev_mv"
echo "pregain_bl = $&pregain_bl"
echo "pregain_in = $&pregain_in"
echo "coupling = $&coupling"
echo "bl_diff_iso_mv = $&bl_diff_iso_mv"
echo "bl_diff_saen_mv = $&bl_diff_saen_mv"
echo "regen_ps = $&regen_ps"
echo "slice_energy_fj = $&slice_energy_fj"
echo "az_current_ua = $&az_current_ua"
echo "q_read0_rel = $&read_first"
echo "q_read1_rel = $&read_second"
.endc
.end
