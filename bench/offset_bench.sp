* one slice between its two columns, the replica and the phase driver, shared by the offset decks
* the deck instantiates the slice under test as xs and sets span, the bisection range in mV
.include ../netlist/column.sp
.include ../netlist/phase_driver.sp
.include ../netlist/replica_column.sp
.include other_slices.sp

vsup vdd 0 {vdd}

* reltol=1e-3 moved the offset by 0.04 mV against 1e-4 at tt and runs in 60% of the time
* The plain Newton start of the operating point reached nan at sf, -40 C, so gmin stepping
* starts at once (noopiter). KLU stopped a trial of the conventional latch at tt with "timestep
* too small" on a bitcell node as sa_en rose, so the default solver is used.
.options reltol=1e-3 noopiter

* columns, row 0 of column 0 holds the 1 that is read before the trial
xc0 bl0 blb0 wl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 column
xc1 bl1 blb1 wl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 column
.ic v(xc0.xr0.q)={vdd} v(xc0.xr0.qb)=0 v(xc1.xr0.q)=0 v(xc1.xr0.qb)={vdd}

* the other rows hold alternate data, which gives the operating point a definite state
.ic v(xc0.xr1.q)={vdd} v(xc0.xr1.qb)=0 v(xc1.xr1.q)=0 v(xc1.xr1.qb)={vdd}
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

* sequencer outputs through kit buffers, switching at 3.6, 8.6, 13.6 and 18.6 ns
vazr azr_src 0 pwl(0 {vdd} 3.6n {vdd} 3.66n 0 8.6n 0 8.66n {vdd} 13.6n {vdd} 13.66n 0)
vwlr wlr_src 0 pwl(0 0 3.6n 0 3.66n {vdd} 8.6n {vdd} 8.66n 0 13.6n 0 13.66n {vdd})
vprr prr_src 0 pwl(0 {vdd} 1.6n {vdd} 1.66n 0)
vrow row_src 0 pwl(0 0 3.6n 0 3.66n {vdd} 8.6n {vdd} 8.66n 0)
vlow low 0 0
rsrc0 azr_src azr 500
rsrc1 wlr_src wlr 500
rsrc2 prr_src prr 500
rsrc3 row_src row 500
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

* row 0 opens for the read before the trial only; the trial has no cell
xrow wl0 wl_en row vdd 0 sg13g2_and2_2
xwwl0 wl0 0 cparasitic c=20f

* no write
xwd d low vdd 0 sg13g2_buf_2

* q load, wire and a flip-flop pin
xwq q 0 cparasitic c=10f
xff ffq 0 q vdd vdd 0 sg13g2_dfrbpq_1

* The trial's bench current stands in for a cell: it flows while the replica word line is
* high, so the split it leaves at sa_en follows each corner's own timing. About 0.03 uA per mV
* of span gives a split near span mV for a level of 1 at tt; the search below measures the
* true scale in each run. The level is a source altered between trials, so no trial reloads
* the circuit.
vunit unit 0 0
.csparam span_mv={span}
bcellb blb0 0 i={0.03u*span}*max(v(unit),0)*0.5*(1+tanh((v(rwl)-{vdd}/2)/0.03))
bcell bl0 0 i={0.03u*span}*max(-v(unit),0)*0.5*(1+tanh((v(rwl)-{vdd}/2)/0.03))

.control
save v(vdd) v(q) v(sa_en) v(iso) v(az) v(rwl) v(xs.bl_mx) v(xs.blb_mx) v(xs.sa_out) v(xs.sa_outb)
set lo = 0
set hi = 0
set have_lo = 0
set have_hi = 0
set split_lo = 0
set split_hi = 0
set gap = 1000
set step = 0
set pregain = none
set mid = 0

set center = 0
set growth = 4
set probe = 0

* The split at sa_en is linear in the bench current. Trial 0 runs at level 0 and trial 1 at
* 0.1 towards the other decision, about 4 mV of split at tt. Where both trials leave the
* pre-amplified spread at iso linear (pre-gain between 1 and 20, spread under 0.2 V), trial 2
* runs at the level where that spread crosses zero, unless trial 1 already lies beyond it. The
* latch stage leaves the threshold 0.8 mV of split (one sigma) and at most 2.8 mV from there
* over the 200 samples of a CI run, so the reach around this guess starts at 0.48 mV and
* doubles up to 3.84 mV, then grows fourfold. Otherwise, as for the conventional latch, the reach
* starts at 0.1 around level 0 and grows fourfold. The reach grows until the threshold is
* bracketed or the reach covers plus and minus span mV of split, and once the two closest
* trials of opposite decision lie within twice the reach the search bisects. Each trial starts
* from a fresh operating point; tran starts a new plot, so the loop state is kept in shell
* variables. The search stops once two trials of opposite decision lie at most 0.25 mV apart
* in the split seen at sa_en, or after 14 trials.
while $gap gt 0.25
  if $step ge 14
    break
  end
  alter vunit dc = $mid
  tran 50p 18.5n
  let half = v(vdd)[0]/2
  let split = v(xs.bl_mx) - v(xs.blb_mx)
  let spread = v(xs.sa_out) - v(xs.sa_outb)
  meas tran decision find v(q) at=18.4n
  meas tran split_sa find split when v(sa_en)=$&half rise=1 td=13n
  meas tran t_iso when v(iso)=$&half fall=1 td=13n
  meas tran split_iso find split at=t_iso
  meas tran spread_iso find spread at=t_iso
  if $step eq 0
    meas tran t_az when v(az)=$&half fall=1 td=13n
    meas tran t_rwl when v(rwl)=$&half rise=1 td=13n
    meas tran out_az find v(xs.sa_out) at=t_az
    meas tran outb_az find v(xs.sa_outb) at=t_az
    meas tran out_wl find v(xs.sa_out) at=t_rwl
    meas tran outb_wl find v(xs.sa_outb) at=t_rwl
    let out_wl_dev_mv = 1000*max(abs(out_wl - out_az), abs(outb_wl - outb_az))
    echo "out_wl_v = $&out_wl"
    echo "outb_wl_v = $&outb_wl"
    echo "out_wl_dev_mv = $&out_wl_dev_mv"
    meas tran az_level find v(az) at=13.5n
    echo "az_level_v = $&az_level"
    set first_split = $&split_iso
    set first_spread = $&spread_iso
    set s0 = $&split_sa
  end
  if $step eq 1
    let gain = (spread_iso - $first_spread)/(split_iso - $first_split)
    set pregain = $&gain
    let scale = (split_sa - $s0)/$mid
    let lo_range = (-span_mv/1000 - $s0)/scale
    let hi_range = (span_mv/1000 - $s0)/scale
    let first_reach = abs($mid)
    set lo_range = $&lo_range
    set hi_range = $&hi_range
    set scale = $&scale
    set reach = $&first_reach
    let linear = (gain gt 1) * (gain lt 20) * (abs($first_spread) lt 0.2) * (abs(spread_iso) lt 0.2)
    if linear gt 0
      let guess = $mid*$first_spread/($first_spread - spread_iso)
      let guess = max(min(guess, hi_range), lo_range)
      let fine = 0.48e-3/scale
      set center = $&guess
      set reach = $&fine
      set growth = 2
      set probe = 1
    end
  end

  * keep the closest trial of each decision
  if decision gt half
    let closer = (1 - $have_hi) + ($mid lt $hi)
    if closer gt 0
      set hi = $mid
      set split_hi = $&split_sa
      set have_hi = 1
    end
  else
    let closer = (1 - $have_lo) + ($mid gt $lo)
    if closer gt 0
      set lo = $mid
      set split_lo = $&split_sa
      set have_lo = 1
    end
  end
  if $have_lo eq 1
    if $have_hi eq 1
      let gapv = 1000*abs($split_hi - $split_lo)
      set gap = $&gapv
    end
  end

  if $step eq 0
    if decision gt half
      set mid = -0.1
    else
      set mid = 0.1
    end
  end
  set choose = 1
  if $probe eq 1
    let inside = $center
    let outside = 0
    if $have_lo eq 1
      let outside = outside + (inside le $lo)
      let inside = max(inside, $lo)
    end
    if $have_hi eq 1
      let outside = outside + (inside ge $hi)
      let inside = min(inside, $hi)
    end
    set center = $&inside
    set probe = 0

    * a guess beyond a trial already run is not run again; the reach starts from that trial
    if outside eq 0
      set mid = $&inside
      set choose = 0
    end
  end
  if $choose eq 1
    if $step ge 1
      set chosen = 0
      while $chosen eq 0
        let below = max($center - $reach, $lo_range)
        let above = min($center + $reach, $hi_range)
        let slack = 0.01*$reach
        set chosen = 1
        let wide = 1
        if $have_lo eq 1
          if $have_hi eq 1
            let wide = ($hi - $lo) gt 2.001*$reach
          end
        end
        if wide eq 0
          let middle = ($lo + $hi)/2
          set mid = $&middle
        else
          let past_hi = 0
          let past_lo = 0
          let low_known = 0
          if $have_hi eq 1
            let past_hi = $hi le below + slack
          end
          if $have_lo eq 1
            let past_lo = $lo ge above - slack
            let low_known = $lo ge below - slack
          end
          let beyond = $reach gt max($center - $lo_range, $hi_range - $center)
          if past_hi + past_lo gt 0
            let wider = $growth*$reach
            set reach = $&wider
            if $growth eq 2
              let doubled = 1000*$reach*$scale
              if doubled gt 3.5
                set growth = 4
              end
            end
            set chosen = 0
            if beyond gt 0
              set chosen = 1
              set step = 13
            end
          else
            if low_known eq 0
              set mid = $&below
            else
              set mid = $&above
            end
          end
        end
      end
    end
  end
  let next = $step + 1
  set step = $&next
end

* The threshold lies between the two closest trials of opposite decision. If every trial gave
* one decision, or the last two of opposite decision are over 0.25 mV apart, no offset is
* printed and the run fails.
echo "pre_gain = $pregain"
echo "trials = $step"
if $gap le 0.25
  echo "bracket_mv = $gap"
  let offset = 500*($split_lo + $split_hi)
  echo "offset_mv = $&offset"
else
  echo "no offset: the search ended $gap mV wide after $step trials"
end
.endc
