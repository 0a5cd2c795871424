access time of the whole macro split at each phase edge, for one replica count
.include ../../netlist/piste_sense.sp
.include ../stimulus/inverse_start.ic

* replica count, 0 to 3 on RCNT[1:0]
.param rcnt=0

vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}

* static count pins, each through 1 kOhm
vrcnt0 rcnt0_source 0 {vdd*(rcnt-2*floor(rcnt/2))}
rrcnt0 rcnt0_source rcnt0 1k
vrcnt1 rcnt1_source 0 {vdd*floor(rcnt/2)}
rrcnt1 rcnt1_source rcnt1 1k

* clock rising at 5 ns + k 10 ns, reset released at 7 ns
vclk clk_source 0 pulse(0 {vddd} 4.95n 0.1n 0.1n 4.9n 10n)
rclk clk_source clk 500
vrst rst_n_source 0 pwl(0 0 7n 0 7.1n {vddd})
rrst rst_n_source rst_n 500

* The array starts in the checkerboard that the inverse bench starts from, so the reads of
* addresses 0, 1, 3 and 2 at 15, 25, 35 and 45 ns return 00, ff, 00 and ff, and every read after
* the first toggles all eight bits of q.
vce ce_source 0 pwl(0 0 11n 0 11.1n {vddd})
rce ce_source ce 500
rwe we 0 500
va0 a0_source 0 pwl(0 0 21n 0 21.1n {vddd} 41n {vddd} 41.1n 0)
ra0 a0_source a0 500
va1 a1_source 0 pwl(0 0 31n 0 31.1n {vddd})
ra1 a1_source a1 500
ra2 a2 0 500
ra3 a3 0 500
ra4 a4 0 500
rd0 d0 0 500
rd1 d1 0 500
rd2 d2 0 500
rd3 d3 0 500
rd4 d4 0 500
rd5 d5 0 500
rd6 d6 0 500
rd7 d7 0 500

xdut clk rst_n ce we a0 a1 a2 a3 a4 d0 d1 d2 d3 d4 d5 d6 d7 rcnt0 rcnt1
+ q0 q1 q2 q3 q4 q5 q6 q7 vdda vddd 0 piste_sense

* each q drives 10 fF of wire and a flip-flop
xwq0 q0 0 cparasitic c=10f
xwq1 q1 0 cparasitic c=10f
xwq2 q2 0 cparasitic c=10f
xwq3 q3 0 cparasitic c=10f
xwq4 q4 0 cparasitic c=10f
xwq5 q5 0 cparasitic c=10f
xwq6 q6 0 cparasitic c=10f
xwq7 q7 0 cparasitic c=10f
xff0 capture0 capture_n0 clk q0 rst_n vddd 0 sg13g2_dfrbp_1
xff1 capture1 capture_n1 clk q1 rst_n vddd 0 sg13g2_dfrbp_1
xff2 capture2 capture_n2 clk q2 rst_n vddd 0 sg13g2_dfrbp_1
xff3 capture3 capture_n3 clk q3 rst_n vddd 0 sg13g2_dfrbp_1
xff4 capture4 capture_n4 clk q4 rst_n vddd 0 sg13g2_dfrbp_1
xff5 capture5 capture_n5 clk q5 rst_n vddd 0 sg13g2_dfrbp_1
xff6 capture6 capture_n6 clk q6 rst_n vddd 0 sg13g2_dfrbp_1
xff7 capture7 capture_n7 clk q7 rst_n vddd 0 sg13g2_dfrbp_1

* same tolerance and step ceiling as the macro benches, so access compares with theirs
.options reltol=1e-3
.tran 50p 55.5n uic
.save v(vdda) v(vddd) v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
+ v(xdut.wl_req) v(xdut.az) v(xdut.wl_en) v(xdut.wl0) v(xdut.wl1) v(xdut.rwl) v(xdut.rbl_done) v(xdut.iso) v(xdut.sa_en)
+ v(xdut.xslice0.bl_mx) v(xdut.xslice1.bl_mx) v(xdut.xslice2.bl_mx) v(xdut.xslice3.bl_mx)
+ v(xdut.xslice4.bl_mx) v(xdut.xslice5.bl_mx) v(xdut.xslice6.bl_mx) v(xdut.xslice7.bl_mx)
+ v(xdut.xslice0.blb_mx) v(xdut.xslice1.blb_mx) v(xdut.xslice2.blb_mx) v(xdut.xslice3.blb_mx)
+ v(xdut.xslice4.blb_mx) v(xdut.xslice5.blb_mx) v(xdut.xslice6.blb_mx) v(xdut.xslice7.blb_mx)

.control
* the cosim bridges would otherwise force trtol to 1
set xtrtol=7
run
write timing.raw v(clk) v(xdut.wl_req) v(xdut.az) v(xdut.wl_en) v(xdut.wl0) v(xdut.rwl) v(xdut.rbl_done)
+ v(xdut.iso) v(xdut.sa_en) v(q0) v(xdut.xslice0.bl_mx) v(xdut.xslice0.blb_mx)
let va = v(vdda)[0]
let vd = v(vddd)[0]
let half = 0.5 * va
let half_clock = 0.5 * vd
let blmx0 = v(xdut.xslice0.bl_mx)
let blbmx0 = v(xdut.xslice0.blb_mx)
let blmx1 = v(xdut.xslice1.bl_mx)
let blbmx1 = v(xdut.xslice1.blb_mx)
let blmx2 = v(xdut.xslice2.bl_mx)
let blbmx2 = v(xdut.xslice2.blb_mx)
let blmx3 = v(xdut.xslice3.bl_mx)
let blbmx3 = v(xdut.xslice3.blb_mx)
let blmx4 = v(xdut.xslice4.bl_mx)
let blbmx4 = v(xdut.xslice4.blb_mx)
let blmx5 = v(xdut.xslice5.bl_mx)
let blbmx5 = v(xdut.xslice5.blb_mx)
let blmx6 = v(xdut.xslice6.bl_mx)
let blbmx6 = v(xdut.xslice6.blb_mx)
let blmx7 = v(xdut.xslice7.bl_mx)
let blbmx7 = v(xdut.xslice7.blb_mx)

* reads: clock edge, selected row, word read (1 for ff)
set edges = ( 15n 25n 35n 45n )
set rows = ( 0 0 1 1 )
set words = ( 0 1 0 1 )

* q sampled 9.5 ns after each edge
let errors = 0
foreach k 1 2 3 4
  set edge = $edges[$k]
  set word = $words[$k]
  let expected = $word * va
  let sample_time = $edge + 9.5n
  foreach b 0 1 2 3 4 5 6 7
    meas tran qs$k$b find v(q$b) at=$&sample_time
    let errors = errors + (abs(qs$k$b - expected) gt half)
  end
end

* Phase edges of the reads that toggle q. Every measure has its own name, so one that fails
* leaves no value behind and voids the run.
let least = 10
foreach k 2 3 4
  set edge = $edges[$k]
  set row = $rows[$k]
  set word = $words[$k]
  let from = $edge - 0.5n
  meas tran t_clk$k when v(clk)=$&half_clock rise=1 td=$&from
  meas tran t_req$k when v(xdut.wl_req)=$&half_clock rise=1 td=$&from
  meas tran t_az$k when v(xdut.az)=$&half fall=1 td=$&from
  meas tran t_wl_en$k when v(xdut.wl_en)=$&half rise=1 td=$&from
  meas tran t_wl$k when v(xdut.wl$row)=$&half rise=1 td=$&from
  meas tran t_done$k when v(xdut.rbl_done)=$&half rise=1 td=$&from
  meas tran t_iso$k when v(xdut.iso)=$&half fall=1 td=$&from
  meas tran t_sa$k when v(xdut.sa_en)=$&half rise=1 td=$&from
  let t_q$k = t_sa$k
  foreach b 0 1 2 3 4 5 6 7
    meas tran t_q$k$b when v(q$b)=$&half cross=1 td=$&from
    let t_q$k = max(t_q$k, t_q$k$b)
  end
  let sign = 2 * $word - 1
  foreach b 0 1 2 3 4 5 6 7
    meas tran bl$k$b find blmx$b at=t_sa$k
    meas tran blb$k$b find blbmx$b at=t_sa$k
    let least = min(least, sign * (bl$k$b - blb$k$b))
  end
  let access$k = t_q$k - t_clk$k
  let clk_wl_en$k = t_wl_en$k - t_clk$k
  let clk_req$k = t_req$k - t_clk$k
  let req_az$k = t_az$k - t_req$k
  let az_wl_en$k = t_wl_en$k - t_az$k
  let wl_en_wl$k = t_wl$k - t_wl_en$k
  let wl_done$k = t_done$k - t_wl$k
  let done_iso$k = t_iso$k - t_done$k
  let done_sa$k = t_sa$k - t_done$k
  let sa_iso$k = t_iso$k - t_sa$k
  let sa_q$k = t_q$k - t_sa$k
end

compose access values $&access2 $&access3 $&access4
compose clk_wl_en values $&clk_wl_en2 $&clk_wl_en3 $&clk_wl_en4
compose clk_req values $&clk_req2 $&clk_req3 $&clk_req4
compose req_az values $&req_az2 $&req_az3 $&req_az4
compose az_wl_en values $&az_wl_en2 $&az_wl_en3 $&az_wl_en4
compose wl_en_wl values $&wl_en_wl2 $&wl_en_wl3 $&wl_en_wl4
compose wl_done values $&wl_done2 $&wl_done3 $&wl_done4
compose done_iso values $&done_iso2 $&done_iso3 $&done_iso4
compose done_sa values $&done_sa2 $&done_sa3 $&done_sa4
compose sa_iso values $&sa_iso2 $&sa_iso3 $&sa_iso4
compose sa_q values $&sa_q2 $&sa_q3 $&sa_q4

* breakdown of the slowest read; iso falls after sa_en, and compose reads a list of
* negative values as one difference, so the window is taken from sa_en to iso
let slowest = 0
if access[1] > access[slowest]
  let slowest = 1
end
if access[2] > access[slowest]
  let slowest = 2
end
let access_ns = access[slowest] * 1e9
let clk_to_wl_en_ps = clk_wl_en[slowest] * 1e12
let clk_to_wl_req_ps = clk_req[slowest] * 1e12
let wl_req_to_az_ps = req_az[slowest] * 1e12
let az_to_wl_en_ps = az_wl_en[slowest] * 1e12
let wl_en_to_wl_ps = wl_en_wl[slowest] * 1e12
let wl_to_rbl_done_ps = wl_done[slowest] * 1e12
let rbl_done_to_iso_ps = done_iso[slowest] * 1e12
let rbl_done_to_sa_en_ps = done_sa[slowest] * 1e12
let sa_en_to_iso_ps = sa_iso[slowest] * 1e12
let sa_en_to_q_ps = sa_q[slowest] * 1e12
let window_min_ps = vecmin(sa_iso) * 1e12
let bl_diff_min_mv = least * 1e3
echo "read_errors = $&errors"
echo "access_ns = $&access_ns"
echo "clk_to_wl_en_ps = $&clk_to_wl_en_ps"
echo "clk_to_wl_req_ps = $&clk_to_wl_req_ps"
echo "wl_req_to_az_ps = $&wl_req_to_az_ps"
echo "az_to_wl_en_ps = $&az_to_wl_en_ps"
echo "wl_en_to_wl_ps = $&wl_en_to_wl_ps"
echo "wl_to_rbl_done_ps = $&wl_to_rbl_done_ps"
echo "rbl_done_to_iso_ps = $&rbl_done_to_iso_ps"
echo "rbl_done_to_sa_en_ps = $&rbl_done_to_sa_en_ps"
echo "sa_en_to_iso_ps = $&sa_en_to_iso_ps"
echo "sa_en_to_iso_min_ps = $&window_min_ps"
echo "sa_en_to_q_ps = $&sa_en_to_q_ps"
echo "bl_diff_min_mv = $&bl_diff_min_mv"
.endc
.end
