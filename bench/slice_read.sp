drawn sense slice, reads 0 and 1 from each of its two columns
.include ../netlist/column.sp
.include ../layout/sense_slice.sp

.param vb={vdd+0.27}

vsup vdd 0 {vdd}
vcol vddc 0 {vdd}

* row 1 holds 0 and row 0 holds 1 in column 0, column 1 holds the complement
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

* q starts opposite to the first read
.ic v(q)={vdd}

* word lines, rest of the 25 fF line as wire
vwl0 wl0_src 0 pulse(0 {vdd} 16.05n 60p 60p 0.44n 20n)
rwl0 wl0_src wl0 1k
xwwl0 wl0 0 cparasitic c=24f
vwl1 wl1_src 0 pulse(0 {vdd} 6.05n 60p 60p 0.44n 20n)
rwl1 wl1_src wl1 1k
xwwl1 wl1 0 cparasitic c=24f

* phase lines as the phase driver orders them, clock edges every 10 ns from 5 ns
vpre pre_src 0 pulse(0 {vdd} 1.25n 60p 60p 5.34n 10n)
rpre pre_src pre_n 1k
veq eq_src 0 pulse(0 {vdd} 5.8n 60p 60p 0.79n 10n)
req eq_src eq_n 1k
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

* column 0 is read in the first two cycles and column 1 in the last two
vmux0 mux0_src 0 pwl(0 0 25.8n 0 25.86n {vdd} 26.65n {vdd} 26.71n 0
+ 35.8n 0 35.86n {vdd} 36.65n {vdd} 36.71n 0)
rmux0 mux0_src mux0_n 1k
vmux1 mux1_src 0 pwl(0 0 5.8n 0 5.86n {vdd} 6.65n {vdd} 6.71n 0
+ 15.8n 0 15.86n {vdd} 16.65n {vdd} 16.71n 0)
rmux1 mux1_src mux1_n 1k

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
save v(vdd) v(q)
tran 5p 45n
meas tran vddv find v(vdd) at=1n
meas tran q1 find v(q) at=14n
meas tran q2 find v(q) at=24n
meas tran q3 find v(q) at=34n
meas tran q4 find v(q) at=44n

* a read counts as right only with q within 20% of its rail
let low = 0.2*vddv
let high = 0.8*vddv
let errors = (q1 gt low) + (q2 lt high) + (q3 lt high) + (q4 gt low)
let col0_read0 = q1/vddv
let col0_read1 = q2/vddv
let col1_read1 = q3/vddv
let col1_read0 = q4/vddv
echo "q_col0_read0_rel = $&col0_read0"
echo "q_col0_read1_rel = $&col0_read1"
echo "q_col1_read1_rel = $&col1_read1"
echo "q_col1_read0_rel = $&col1_read0"
echo "errors = $&errors"
.endc
.end
