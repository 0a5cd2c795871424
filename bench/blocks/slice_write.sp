sense slice write of a 1 over a 0, half-selected column beside it
.include ../../netlist/column.sp
.include ../../netlist/sense_slice.sp

.param vb={vdd+0.27}

vsup vdd 0 {vdd}
vcol vddc 0 {vdd}

* columns: row 0 holds 0 in column 0 and 1 in column 1, the rest alternate
xc0 bl0 blb0 wl0 wl1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vddc 0 column
xc1 bl1 blb1 wl0 wl1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vddc 0 column
.ic v(xc0.xr0.q)=0 v(xc0.xr0.qb)={vdd} v(xc0.xr1.q)=0 v(xc0.xr1.qb)={vdd}
.ic v(xc0.xr2.q)=0 v(xc0.xr2.qb)={vdd} v(xc0.xr3.q)={vdd} v(xc0.xr3.qb)=0
.ic v(xc0.xr4.q)=0 v(xc0.xr4.qb)={vdd} v(xc0.xr5.q)={vdd} v(xc0.xr5.qb)=0
.ic v(xc0.xr6.q)=0 v(xc0.xr6.qb)={vdd} v(xc0.xr7.q)={vdd} v(xc0.xr7.qb)=0
.ic v(xc0.xr8.q)=0 v(xc0.xr8.qb)={vdd} v(xc0.xr9.q)={vdd} v(xc0.xr9.qb)=0
.ic v(xc0.xr10.q)=0 v(xc0.xr10.qb)={vdd} v(xc0.xr11.q)={vdd} v(xc0.xr11.qb)=0
.ic v(xc0.xr12.q)=0 v(xc0.xr12.qb)={vdd} v(xc0.xr13.q)={vdd} v(xc0.xr13.qb)=0
.ic v(xc0.xr14.q)=0 v(xc0.xr14.qb)={vdd} v(xc0.xr15.q)={vdd} v(xc0.xr15.qb)=0
.ic v(xc1.xr0.q)={vdd} v(xc1.xr0.qb)=0 v(xc1.xr1.q)={vdd} v(xc1.xr1.qb)=0
.ic v(xc1.xr2.q)={vdd} v(xc1.xr2.qb)=0 v(xc1.xr3.q)=0 v(xc1.xr3.qb)={vdd}
.ic v(xc1.xr4.q)={vdd} v(xc1.xr4.qb)=0 v(xc1.xr5.q)=0 v(xc1.xr5.qb)={vdd}
.ic v(xc1.xr6.q)={vdd} v(xc1.xr6.qb)=0 v(xc1.xr7.q)=0 v(xc1.xr7.qb)={vdd}
.ic v(xc1.xr8.q)={vdd} v(xc1.xr8.qb)=0 v(xc1.xr9.q)=0 v(xc1.xr9.qb)={vdd}
.ic v(xc1.xr10.q)={vdd} v(xc1.xr10.qb)=0 v(xc1.xr11.q)=0 v(xc1.xr11.qb)={vdd}
.ic v(xc1.xr12.q)={vdd} v(xc1.xr12.qb)=0 v(xc1.xr13.q)=0 v(xc1.xr13.qb)={vdd}
.ic v(xc1.xr14.q)={vdd} v(xc1.xr14.qb)=0 v(xc1.xr15.q)=0 v(xc1.xr15.qb)={vdd}

.ic v(xs.xdl.set_n)={vdd} v(xs.xdl.rst_n)={vdd} v(xs.xdl.qb_int)={vdd}

* word lines, rest of the 25 fF line as wire
vwl0 wl0_src 0 pwl(0 0 6.3n 0 6.36n {vdd} 7.3n {vdd} 7.36n 0)
rwl0 wl0_src wl0 1k
xwwl0 wl0 0 cparasitic c=24f
rwl1 0 wl1 1k
xwwl1 wl1 0 cparasitic c=24f

* write cycle from the 5 ns rising edge: mux and equaliser off, amplifier latched
* and isolated, write select and driver on, word line closed at 7.3 ns
vpre pre_src 0 pwl(0 0 1.25n 0 1.31n {vdd} 7.4n {vdd} 7.46n 0)
rpre pre_src pre_n 1k
veq eq_src 0 pwl(0 0 5.8n 0 5.86n {vdd} 7.4n {vdd} 7.46n 0)
req eq_src eq_n 1k
rmux0 eq_src mux0_n 1k
rmux1 eq_src mux1_n 1k
vaz az_src 0 pwl(0 {vb} 5.9n {vb} 5.96n 0)
raz az_src az 1k
vazb azb_src 0 pwl(0 0 5.9n 0 5.96n {vdd})
razb azb_src azb 1k
viso iso_src 0 pwl(0 {vb} 6.0n {vb} 6.06n 0)
riso iso_src iso 1k
vsaen saen_src 0 pwl(0 0 6.1n 0 6.16n {vb})
rsaen saen_src sa_en 1k
rdlat 0 dlat 1k
vwr wr_src 0 pwl(0 0 6.0n 0 6.06n {vdd} 7.3n {vdd} 7.36n 0)
rwr wr_src wr_en 1k
vws ws_src 0 pwl(0 0 6.0n 0 6.06n {vdd} 9.9n {vdd} 9.96n 0)
rws0 ws_src wsel0 1k
rws1 0 wsel1 1k
vd d_src 0 {vdd}
rd d_src d 1k

xs bl0 blb0 bl1 blb1 pre_n eq_n mux0_n mux1_n wsel0 wsel1 wr_en d az azb iso sa_en dlat q vdd 0 sense_slice

* q load: wire and a flip-flop pin
xwq q 0 cparasitic c=10f
xff ffq 0 q vdd vdd 0 sg13g2_dfrbpq_1

.control
save v(vdd) v(xc0.xr0.q) v(xc0.xr0.qb) v(xc1.xr0.q) v(xc1.xr0.qb) v(xs.bl_mx) v(xs.blb_mx) v(blb0) v(wl0) v(q)
tran 5p 10n
meas tran vddv find v(vdd) at=1n
meas tran t_wl when v(wl0)=0.6 rise=1
let cell = v(xc0.xr0.q) - v(xc0.xr0.qb)
meas tran t_flip when cell=0 rise=1
meas tran cell_end find cell at=9.5n
let half = v(xc1.xr0.q) - v(xc1.xr0.qb)
meas tran half_min min half from=6n to=9.5n
meas tran blmx_min min v(xs.bl_mx) from=5.5n to=7.4n
meas tran blbmx_min min v(xs.blb_mx) from=5.5n to=7.4n
meas tran blb_min min v(blb0) from=6n to=7.4n
meas tran q_hold find v(q) at=9.5n
let write_ps = 1e12*(t_flip - t_wl)
let written = cell_end/vddv
let half_selected_margin = half_min/vddv
let blmx_dip_mv = 1000*(vddv - min(blmx_min, blbmx_min))
let blb_low_mv = 1000*blb_min
echo "write_ps = $&write_ps"
echo "written_rel = $&written"
echo "half_selected_rel = $&half_selected_margin"
echo "blmx_dip_mv = $&blmx_dip_mv"
echo "blb_low_mv = $&blb_low_mv"
echo "q_hold = $&q_hold"
.endc
.end
