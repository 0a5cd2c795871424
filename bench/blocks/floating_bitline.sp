floating bitlines: longest clock-low time after which the next read is correct
.include ../../netlist/column.sp
.include ../../netlist/sense_slice.sp
.include ../../netlist/phase_driver.sp
.include ../../netlist/row_decoder.sp
.include ../../netlist/replica_column.sp
.include ../other_slices.sp
.include phase_loads.sp

.param tlow=10n rcnt0=1 rcnt1=1

vsup vdd 0 {vdd}
vdig vddd 0 {vddd}

* gmin stepping starts at once (noopiter), as in the offset bench, whose plain Newton start
* reached nan at sf, -40 C
.options reltol=1e-3 noopiter klu

* worst pattern
* Row 0 of column 0 holds the 1 that is read after the stop, so bl0 must stay high, and every
* other cell of both columns holds 0 on bl and leaks it. Row 1 holds the 0 read before.
xc0 bl0 blb0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 column
xc1 bl1 blb1 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 column
.ic v(xc0.xr0.q)={vdd} v(xc0.xr0.qb)=0 v(xc1.xr0.q)=0 v(xc1.xr0.qb)={vdd}
.ic v(xc0.xr1.q)=0 v(xc0.xr1.qb)={vdd} v(xc1.xr1.q)=0 v(xc1.xr1.qb)={vdd}
+ v(xc0.xr2.q)=0 v(xc0.xr2.qb)={vdd} v(xc1.xr2.q)=0 v(xc1.xr2.qb)={vdd}
+ v(xc0.xr3.q)=0 v(xc0.xr3.qb)={vdd} v(xc1.xr3.q)=0 v(xc1.xr3.qb)={vdd}
+ v(xc0.xr4.q)=0 v(xc0.xr4.qb)={vdd} v(xc1.xr4.q)=0 v(xc1.xr4.qb)={vdd}
+ v(xc0.xr5.q)=0 v(xc0.xr5.qb)={vdd} v(xc1.xr5.q)=0 v(xc1.xr5.qb)={vdd}
+ v(xc0.xr6.q)=0 v(xc0.xr6.qb)={vdd} v(xc1.xr6.q)=0 v(xc1.xr6.qb)={vdd}
+ v(xc0.xr7.q)=0 v(xc0.xr7.qb)={vdd} v(xc1.xr7.q)=0 v(xc1.xr7.qb)={vdd}
+ v(xc0.xr8.q)=0 v(xc0.xr8.qb)={vdd} v(xc1.xr8.q)=0 v(xc1.xr8.qb)={vdd}
+ v(xc0.xr9.q)=0 v(xc0.xr9.qb)={vdd} v(xc1.xr9.q)=0 v(xc1.xr9.qb)={vdd}
+ v(xc0.xr10.q)=0 v(xc0.xr10.qb)={vdd} v(xc1.xr10.q)=0 v(xc1.xr10.qb)={vdd}
+ v(xc0.xr11.q)=0 v(xc0.xr11.qb)={vdd} v(xc1.xr11.q)=0 v(xc1.xr11.qb)={vdd}
+ v(xc0.xr12.q)=0 v(xc0.xr12.qb)={vdd} v(xc1.xr12.q)=0 v(xc1.xr12.qb)={vdd}
+ v(xc0.xr13.q)=0 v(xc0.xr13.qb)={vdd} v(xc1.xr13.q)=0 v(xc1.xr13.qb)={vdd}
+ v(xc0.xr14.q)=0 v(xc0.xr14.qb)={vdd} v(xc1.xr14.q)=0 v(xc1.xr14.qb)={vdd}
+ v(xc0.xr15.q)=0 v(xc0.xr15.qb)={vdd} v(xc1.xr15.q)=0 v(xc1.xr15.qb)={vdd}

* sequencer outputs
* Requests through the sequencer's own kit buffers: a read
* of row 1 at 5 ns, the stop from 10 ns, and a read of row 0 at 10 ns + tlow. Every instant
* that a measure names stays a short decimal, because ngspice passes times between measures
* as text with six or seven digits, which at 100 us is no finer than 1 ns.
vazr azr_src 0 pwl(0 {vddd} 5n {vddd} 5.06n 0 10n 0 10.06n {vddd}
+ {10n+tlow} {vddd} {10.06n+tlow} 0 {15n+tlow} 0 {15.06n+tlow} {vddd})
vwlr wlr_src 0 pwl(0 0 5n 0 5.06n {vddd} 10n {vddd} 10.06n 0
+ {10n+tlow} 0 {10.06n+tlow} {vddd} {15n+tlow} {vddd} {15.06n+tlow} 0)
vprr prr_src 0 pwl(0 {vddd} 1.6n {vddd} 1.66n 0)
va1 a1_src 0 pwl(0 {vddd} {10n+tlow} {vddd} {10.06n+tlow} 0)
vlow low 0 0
rsrc0 azr_src azr 500
rsrc1 wlr_src wlr 500
rsrc2 prr_src prr 500
rsrc3 a1_src a1 500
xbaz az_req azr vddd 0 sg13g2_buf_4
xbwl wl_req wlr vddd 0 sg13g2_buf_4
xbrd rd_req wlr vddd 0 sg13g2_buf_2
xbwr wr_req low vddd 0 sg13g2_buf_2
xblat lat_req low vddd 0 sg13g2_buf_4
xbpre pre_req prr vddd 0 sg13g2_buf_2
xba0 a_q0 low vddd 0 sg13g2_buf_2
xba1 a_q1 a1 vddd 0 sg13g2_buf_4
xba2 a_q2 low vddd 0 sg13g2_buf_4
xba3 a_q3 low vddd 0 sg13g2_buf_4
xba4 a_q4 low vddd 0 sg13g2_buf_4
xbd d low vddd 0 sg13g2_buf_2

* phase driver, replica and the other seven slices
xpd az_req wl_req rd_req wr_req lat_req pre_req a_q0 rbl_done done
+ pre_n eq_n mux0_n mux1_n az azb iso sa_en dlat wr_en wsel0 wsel1 pdec_en wl_en rwl rpre_n vdd 0 phase_driver
.ic v(done)=0 v(xpd.vb_az)={vdd} v(xpd.vb_iso)={vdd} v(xpd.vb_sa)={vdd}
xothers pre_n eq_n mux0_n mux1_n az azb iso sa_en dlat wr_en wsel0 wsel1 vdd 0 other_slices count=7

* replica count 3, eight cells and the earliest rbl_done
vrc0 rcnt0_src 0 {vdd*rcnt0}
vrc1 rcnt1_src 0 {vdd*rcnt1}
rrc0 rcnt0_src rcnt0 1k
rrc1 rcnt1_src rcnt1 1k
xrep rwl rpre_n rcnt0 rcnt1 rbl rbl_done vdd 0 replica_column

* row decoder, the two rows that open carry a whole row of access gates
xrd a_q1 a_q2 a_q3 a_q4 pdec_en wl_en
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 row_decoder
xwpe pdec_en 0 cparasitic c=5.12f
xwwe wl_en 0 cparasitic c=5.12f
xl0 wl0 vdd 0 wl_load
xl1 wl1 vdd 0 wl_load

xs bl0 blb0 bl1 blb1 pre_n eq_n mux0_n mux1_n wsel0 wsel1 wr_en d az azb iso sa_en dlat q vdd 0 sense_slice

* q load, wire and a flip-flop pin
xwq q 0 cparasitic c=10f
xff ffq 0 q vdd vdd 0 sg13g2_dfrbpq_1

.control
save v(vdd) v(q) v(az) v(sa_en) v(rwl) v(rbl_done) v(bl0) v(xs.bl_mx) v(xs.blb_mx) v(xc0.xr0.q)

* A sweep of the low time, then a geometric bisection between the last trial that read
* correctly and the first that did not, each trial from a fresh operating point. A trial
* passes when q is right after both reads, the cell still holds its 1, and the split at
* sa_en reaches the specification's 30 mV, which leaves room for the offset. Without a
* passing trial followed by a failing one the search has no bracket and prints no figure.
set sweep = ( 0.01 1 2 3 5 10 30 100 )
set lo_us = 0
set hi_us = 0
set have_pass = 0
set have_fail = 0
set index = 1
set bisections = 0
set ratio = 1e9
while $bisections lt 9
  if $index le $#sweep
    set trial_us = $sweep[$index]
  else
    if $have_fail eq 0
      break
    end
    if $have_pass eq 0
      break
    end
    if $ratio lt 1.05
      break
    end
    let middle = sqrt($lo_us*$hi_us)
    let unit = 10^(floor(log10(middle)) - 2)
    let middle = floor(middle/unit + 0.5)*unit
    set trial_us = $&middle
    let next = $bisections + 1
    set bisections = $&next
  end

  let low_s = $trial_us*1e-6
  alterparam tlow = $&low_s
  reset
  let stop_s = low_s + 18e-9
  let ceiling = min(5e-9, max(50e-12, low_s/200))
  tran 50p $&stop_s 0 $&ceiling

  * the read after the stop
  let half = v(vdd)[0]/2
  let t_rise = 10e-9 + low_s
  let t_fall = 15e-9 + low_s
  let t_end = 17e-9 + low_s
  let split = v(xs.bl_mx) - v(xs.blb_mx)
  meas tran q_before find v(q) at=$&t_rise
  meas tran q_after find v(q) at=$&t_end
  meas tran cell_after find v(xc0.xr0.q) at=$&t_end
  meas tran cell_min min v(xc0.xr0.q) from=$&t_rise to=$&t_end
  meas tran bl_stop find v(bl0) at=$&t_rise
  meas tran az_stop find v(az) at=$&t_rise
  meas tran sa_peak max v(sa_en) from=$&t_rise to=$&t_fall
  meas tran done_peak max v(rbl_done) from=$&t_rise to=$&t_fall
  let split_sa = 0
  if sa_peak gt half
    meas tran split_at_sa find split when v(sa_en)=$&half rise=1 td=$&t_rise
    let split_sa = split_at_sa
  end
  let rbl_delay = 0
  if done_peak gt half
    meas tran replica trig v(rwl) val=$&half rise=1 td=$&t_rise targ v(rbl_done) val=$&half rise=1 td=$&t_rise
    let rbl_delay = 1e12*replica
  end
  let droop = 1000*(v(vdd)[0] - bl_stop)
  let split_mv = 1000*split_sa
  let dip = 1000*(v(vdd)[0] - cell_min)
  let good = (q_before lt half) & (q_after gt half) & (cell_after gt half) & (split_sa ge 0.03)
  echo "trial at $trial_us us: bitline droop $&droop mV, az $&az_stop V, split $&split_mv mV, replica $&rbl_delay ps, cell dip $&dip mV, correct $&good"

  if good
    if $have_fail eq 0
      set lo_us = $trial_us
      set have_pass = 1
    end
    if $index gt $#sweep
      set lo_us = $trial_us
    end
  else
    if $have_fail eq 0
      set hi_us = $trial_us
      set have_fail = 1
    end
    if $index gt $#sweep
      set hi_us = $trial_us
    end
  end
  if $index eq 1
    if $have_pass eq 0
      break
    end
  end
  if $have_pass eq 1
    if $have_fail eq 1
      let span = $hi_us/$lo_us
      set ratio = $&span
    end
  end
  let next = $index + 1
  set index = $&next
end

if $have_pass eq 1
  if $have_fail eq 1
    echo "longest_low_us = $lo_us"
    echo "first_failing_low_us = $hi_us"
  else
    echo "no bracket: every trial up to $trial_us us read correctly"
  end
else
  echo "no bracket: the read after $trial_us us of low time already failed"
end
.endc
.end
