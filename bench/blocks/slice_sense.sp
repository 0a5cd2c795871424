sense slice resolution, bench current in place of the cell after one opposite read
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

* word lines, rest of the 25 fF line as wire, row 0 stays closed
rwl0 0 wl0 1k
xwwl0 wl0 0 cparasitic c=24f
vwl1 wl1_src 0 pulse(0 {vdd} 6.05n 60p 60p 0.44n 20n)
rwl1 wl1_src wl1 1k
xwwl1 wl1 0 cparasitic c=24f

* cell stand-in on column 0 while the word line would be open, blb for a 1
.param ipos=1u ineg=0
iblb blb0 0 pulse(0 {ipos} 16.09n 20p 20p 0.42n 20n)
ibl bl0 0 pulse(0 {ineg} 16.09n 20p 20p 0.42n 20n)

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
save v(vdd) v(q) v(az) v(iso) v(sa_en) v(bl0) v(blb0) v(xs.bl_mx) v(xs.blb_mx) v(xs.sa_out) v(xs.sa_outb) v(xs.xsa.in1) v(xs.xsa.in2)
tran 5p 25n
meas tran vddv find v(vdd) at=1n

* small-signal gain and common mode, 1 uA for a few mV
meas tran in1_ref find v(xs.xsa.in1) at=15.75n
meas tran in2_ref find v(xs.xsa.in2) at=15.75n
meas tran outb_ref find v(xs.sa_outb) at=15.75n
meas tran out_ref find v(xs.sa_out) at=15.75n
meas tran bl_ref find v(xs.bl_mx) at=15.75n
meas tran blb_ref find v(xs.blb_mx) at=15.75n
meas tran in1_wl find v(xs.xsa.in1) at=16.09n
meas tran in2_wl find v(xs.xsa.in2) at=16.09n
meas tran out_wl find v(xs.sa_out) at=16.09n
meas tran outb_wl find v(xs.sa_outb) at=16.09n
meas tran t_iso when v(iso)=0.6 fall=2
meas tran in1_iso find v(xs.xsa.in1) at=t_iso
meas tran in2_iso find v(xs.xsa.in2) at=t_iso
meas tran out_iso find v(xs.sa_out) at=t_iso
meas tran outb_iso find v(xs.sa_outb) at=t_iso
meas tran bl_iso find v(xs.bl_mx) at=t_iso
meas tran blb_iso find v(xs.blb_mx) at=t_iso
meas tran t_saen when v(sa_en)=0.6 rise=2
let outdiff = v(xs.sa_out) - v(xs.sa_outb)
meas tran t_full when outdiff=0.9*vddv rise=1 from=t_saen
meas tran q_small find v(q) at=24n

let cm_step_mv = 500*((in1_wl + in2_wl) - (in1_ref + in2_ref))
let out_wl_dev_mv = 1000*max(abs(out_wl - out_ref), abs(outb_wl - outb_ref))
let dout = (out_iso - outb_iso) - (out_ref - outb_ref)
let dbl = (bl_iso - blb_iso) - (bl_ref - blb_ref)
let din = (in1_iso - in2_iso) - (in1_ref - in2_ref)
let pregain_bl = dout/dbl
let pregain_in = dout/din
let coupling = din/dbl
let bl_diff_small_mv = 1000*dbl
let regen_small_ps = 1e12*(t_full - t_saen)
let q_small_rel = q_small/vddv
echo "cm_step_mv = $&cm_step_mv"
echo "out_wl_dev_mv = $&out_wl_dev_mv"
echo "pregain_bl = $&pregain_bl"
echo "pregain_in = $&pregain_in"
echo "coupling = $&coupling"
echo "bl_diff_small_mv = $&bl_diff_small_mv"
echo "regen_small_ps = $&regen_small_ps"
echo "q_small_rel = $&q_small_rel"

* bisection of the cell stand-in current, 12 steps over plus and minus 3 uA;
* every tran starts a new plot, so the loop state is kept in shell variables
let half = 0.5*vddv
set vhalf = $&half
set lo = -3
set hi = 3
repeat 12
  let m = ($lo + $hi)/2
  set mid = $&m
  let ip = 1e-6*(abs($mid) + ($mid))/2
  let in = 1e-6*(abs($mid) - ($mid))/2
  alterparam ipos = $&ip
  alterparam ineg = $&in
  reset
  tran 5p 25n
  meas tran qt find v(q) at=24n
  if qt gt $vhalf
    set hi = $mid
  else
    set lo = $mid
  end
end

* differential at sa_en on both sides of the threshold
let ip = 1e-6*(abs($hi) + ($hi))/2
let in = 1e-6*(abs($hi) - ($hi))/2
alterparam ipos = $&ip
alterparam ineg = $&in
reset
tran 5p 25n
meas tran t_sa when v(sa_en)=0.6 rise=2
meas tran col find v(bl0) at=t_sa
meas tran colb find v(blb0) at=t_sa
meas tran mx find v(xs.bl_mx) at=t_sa
meas tran mxb find v(xs.blb_mx) at=t_sa
meas tran col_ref find v(bl0) at=15.75n
meas tran colb_ref find v(blb0) at=15.75n
meas tran qv find v(q) at=24n
let d = (col - colb) - (col_ref - colb_ref)
set d_hi = $&d
let d = mx - mxb
set mx_hi = $&d
let d = qv/$vhalf/2
set q_hi = $&d

let ip = 1e-6*(abs($lo) + ($lo))/2
let in = 1e-6*(abs($lo) - ($lo))/2
alterparam ipos = $&ip
alterparam ineg = $&in
reset
tran 5p 25n
meas tran t_sa when v(sa_en)=0.6 rise=2
meas tran col find v(bl0) at=t_sa
meas tran colb find v(blb0) at=t_sa
meas tran mx find v(xs.bl_mx) at=t_sa
meas tran mxb find v(xs.blb_mx) at=t_sa
meas tran col_ref find v(bl0) at=15.75n
meas tran colb_ref find v(blb0) at=15.75n
meas tran qv find v(q) at=24n
let d_lo = (col - colb) - (col_ref - colb_ref)
let mx_lo = mx - mxb
let q_below_rel = qv/$vhalf/2

let offset_bl_mv = 500*($d_hi + d_lo)
let offset_blmx_mv = 500*($mx_hi + mx_lo)
let bisection_step_mv = 1000*abs($d_hi - d_lo)
let min_resolved_bl_mv = abs(offset_bl_mv) + bisection_step_mv
let threshold_ua = ($hi + $lo)/2
echo "threshold_ua = $&threshold_ua"
echo "offset_bl_mv = $&offset_bl_mv"
echo "offset_blmx_mv = $&offset_blmx_mv"
echo "bisection_step_mv = $&bisection_step_mv"
echo "min_resolved_bl_mv = $&min_resolved_bl_mv"
echo "q_above_rel = $q_hi"
echo "q_below_rel = $&q_below_rel"
.endc
.end
