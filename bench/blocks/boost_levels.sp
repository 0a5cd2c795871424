boosted line levels of the phase driver
.include ../../netlist/sequencer.sp
.include ../../netlist/phase_driver.sp
.include ../../netlist/row_decoder.sp
.include ../../netlist/replica_column.sp
.include ../other_slices.sp
.include phase_loads.sp

* supplies
vsup vdd 0 {vdd}
vdig vddd 0 {vddd}

* clock, rising at 2.5 ns + k 10 ns
vclk clk_src 0 pulse(0 {vddd} 2.5n 60p 60p 4.94n 10n)
rclk clk_src clk 1k

* reset released with the clock high
vrst rst_src 0 pwl(0 0 4n 0 4.06n {vddd})
rrst rst_src rst_n 1k

* 12.5 idle (longest sa_en), 22.5 read, 32.5 read without done (longest iso), 42.5 read
vce ce_src 0 pwl(0 0 19.5n 0 19.56n {vddd})
rce ce_src ce 1k
vzero zero 0 0
rwe zero we 1k
va1 a1_src 0 {vddd}
ra0 zero a0 1k
ra1 a1_src a1 1k
ra2 zero a2 1k
ra3 a1_src a3 1k
ra4 zero a4 1k
rd0 zero d0 1k
rd1 zero d1 1k
rd2 zero d2 1k
rd3 zero d3 1k
rd4 zero d4 1k
rd5 zero d5 1k
rd6 zero d6 1k
rd7 zero d7 1k

* replica flag withheld for the read at 32.5 ns through a kit and gate
vgate gate_src 0 pwl(0 {vdd} 29.5n {vdd} 29.56n 0 39.5n 0 39.56n {vdd})
rgate gate_src done_gate 1k
xgate rbl_done rbl_flag done_gate vdd 0 sg13g2_and2_2

* sequencer
xseq clk rst_n ce we a0 a1 a2 a3 a4 d0 d1 d2 d3 d4 d5 d6 d7 done
+ a_q0 a_q1 a_q2 a_q3 a_q4 d_q0 d_q1 d_q2 d_q3 d_q4 d_q5 d_q6 d_q7
+ az_req wl_req rd_req wr_req lat_req pre_req vddd 0 sequencer

* phase driver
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
xrep rwl rpre_n vdd vdd rbl rbl_flag vdd 0 replica_column

.ic v(done)=0 v(xpd.vb_az)={vdd} v(xpd.vb_iso)={vdd} v(xpd.vb_sa)={vdd}

* the sparse solver found no operating point at ss and -40 C; KLU does
.options klu

.control
save vdd clk az iso sa_en eq_n mux0_n mux1_n rbl_done xpd.az_off xpd.azp xpd.iso_cmd xpd.sa_arm_n xpd.iso_off
+ xpd.iso_keep xpd.vb_az xpd.vb_iso xpd.vb_sa
+ xpd.xbaz.bst xpd.xbaz.bst_n xpd.xbaz.gate xpd.xbaz.bp xpd.xbaz.line_n
+ xpd.xbiso.bst xpd.xbiso.bst_n xpd.xbiso.gate xpd.xbiso.bp xpd.xbiso.line_n
+ xpd.xbsa.bst xpd.xbsa.bst_n xpd.xbsa.gate xpd.xbsa.bp xpd.xbsa.line_n
tran 5p 46n
let vh = v(vdd)[0] / 2
let vlevel = v(vdd)[0]

* highest levels
let line_max = vecmax(v(az))
let line_iso = vecmax(v(iso))
let line_sa = vecmax(v(sa_en))
if line_iso > line_max
  let line_max = line_iso
end
if line_sa > line_max
  let line_max = line_sa
end
let rail_max = vecmax(v(xpd.vb_az))
let rail_iso = vecmax(v(xpd.vb_iso))
let rail_sa = vecmax(v(xpd.vb_sa))
if rail_iso > rail_max
  let rail_max = rail_iso
end
if rail_sa > rail_max
  let rail_max = rail_sa
end

* gate-source, gate-drain and junction of every device with a terminal on a boosted node
let vgs_max = vecmax(abs(v(az)))
let pair2 = vecmax(abs(v(iso)))
if pair2 > vgs_max
  let vgs_max = pair2
end
let pair3 = vecmax(abs(v(sa_en)))
if pair3 > vgs_max
  let vgs_max = pair3
end
let pair4 = vecmax(abs(v(xpd.vb_az) - v(xpd.azp)))
if pair4 > vgs_max
  let vgs_max = pair4
end
let pair11 = vecmax(abs(v(az) - v(xpd.azp)))
if pair11 > vgs_max
  let vgs_max = pair11
end
let pair5 = vecmax(abs(v(az) - v(xpd.az_off)))
if pair5 > vgs_max
  let vgs_max = pair5
end
let pair6 = vecmax(abs(v(xpd.vb_iso) - v(xpd.iso_off)))
if pair6 > vgs_max
  let vgs_max = pair6
end
let pair7 = vecmax(abs(v(iso) - v(xpd.iso_off)))
if pair7 > vgs_max
  let vgs_max = pair7
end
let pair8 = vecmax(abs(v(xpd.vb_sa) - v(xpd.sa_arm_n)))
if pair8 > vgs_max
  let vgs_max = pair8
end
let pair9 = vecmax(abs(v(xpd.vb_sa) - v(sa_en)))
if pair9 > vgs_max
  let vgs_max = pair9
end
let pair10 = vecmax(abs(v(sa_en) - v(xpd.sa_arm_n)))
if pair10 > vgs_max
  let vgs_max = pair10
end
let pair13 = vecmax(abs(v(sa_en) - v(xpd.iso_keep)))
if pair13 > vgs_max
  let vgs_max = pair13
end
let pair14 = vecmax(abs(v(xpd.vb_az)))
if pair14 > vgs_max
  let vgs_max = pair14
end
let pair15 = vecmax(abs(v(xpd.xbaz.gate) - vlevel))
if pair15 > vgs_max
  let vgs_max = pair15
end
let pair16 = vecmax(abs(v(xpd.vb_az) - v(xpd.xbaz.gate)))
if pair16 > vgs_max
  let vgs_max = pair16
end
let pair17 = vecmax(abs(v(xpd.vb_az) - v(xpd.xbaz.bst_n)))
if pair17 > vgs_max
  let vgs_max = pair17
end
let pair18 = vecmax(abs(v(xpd.xbaz.gate) - v(xpd.xbaz.bst)))
if pair18 > vgs_max
  let vgs_max = pair18
end
let pair19 = vecmax(abs(v(az) - v(xpd.xbaz.line_n)))
if pair19 > vgs_max
  let vgs_max = pair19
end
let pair21 = vecmax(abs(v(xpd.vb_iso)))
if pair21 > vgs_max
  let vgs_max = pair21
end
let pair22 = vecmax(abs(v(xpd.xbiso.gate) - vlevel))
if pair22 > vgs_max
  let vgs_max = pair22
end
let pair23 = vecmax(abs(v(xpd.vb_iso) - v(xpd.xbiso.gate)))
if pair23 > vgs_max
  let vgs_max = pair23
end
let pair24 = vecmax(abs(v(xpd.vb_iso) - v(xpd.xbiso.bst_n)))
if pair24 > vgs_max
  let vgs_max = pair24
end
let pair25 = vecmax(abs(v(xpd.xbiso.gate) - v(xpd.xbiso.bst)))
if pair25 > vgs_max
  let vgs_max = pair25
end
let pair26 = vecmax(abs(v(iso) - v(xpd.xbiso.line_n)))
if pair26 > vgs_max
  let vgs_max = pair26
end
let pair28 = vecmax(abs(v(xpd.vb_sa)))
if pair28 > vgs_max
  let vgs_max = pair28
end
let pair29 = vecmax(abs(v(xpd.xbsa.gate) - vlevel))
if pair29 > vgs_max
  let vgs_max = pair29
end
let pair30 = vecmax(abs(v(xpd.vb_sa) - v(xpd.xbsa.gate)))
if pair30 > vgs_max
  let vgs_max = pair30
end
let pair31 = vecmax(abs(v(xpd.vb_sa) - v(xpd.xbsa.bst_n)))
if pair31 > vgs_max
  let vgs_max = pair31
end
let pair32 = vecmax(abs(v(xpd.xbsa.gate) - v(xpd.xbsa.bst)))
if pair32 > vgs_max
  let vgs_max = pair32
end
let pair33 = vecmax(abs(v(sa_en) - v(xpd.xbsa.line_n)))
if pair33 > vgs_max
  let vgs_max = pair33
end

* lowest boosted level over each line's longest on-time, from its bootstrap step to 50 ps
* before it falls through vdd: sa_en in the idle cycle, az in the following low phase, and iso
* from the low phase before the read that never sees done, cut at 8 ns
meas tran sa_up when v(xpd.xbsa.bp)=$&vh rise=1 td=12.5n
meas tran sa_fall when v(sa_en)=$&vlevel fall=1 td=$&sa_up
let sa_down = sa_fall - 50e-12
meas tran az_up when v(xpd.xbaz.bp)=$&vh rise=1 td=17.5n
meas tran az_fall when v(az)=$&vlevel fall=1 td=$&az_up
let az_down = az_fall - 50e-12
meas tran iso_up when v(xpd.xbiso.bp)=$&vh rise=1 td=27.5n
meas tran iso_fall when v(iso)=$&vlevel fall=1 td=$&iso_up
let iso_down = iso_fall - 50e-12
let sa_from = sa_up + 0.3e-9
let az_from = az_up + 0.3e-9
let iso_from = iso_up + 0.3e-9
let iso_to = iso_up + 8e-9
if iso_down < iso_to
  let iso_to = iso_down
end
meas tran sa_low min v(sa_en) from=$&sa_from to=$&sa_down
meas tran sa_peak max v(sa_en) from=$&sa_from to=$&sa_down
meas tran az_low min v(az) from=$&az_from to=$&az_down
meas tran az_peak max v(az) from=$&az_from to=$&az_down
meas tran iso_low min v(iso) from=$&iso_from to=$&iso_to
meas tran iso_peak max v(iso) from=$&iso_from to=$&iso_to

let line_max_v = line_max
let rail_max_v = rail_max
let az_max_v = vecmax(v(az))
let iso_max_v = line_iso
let sa_max_v = line_sa
let vb_az_max_v = vecmax(v(xpd.vb_az))
let vb_az_min_v = vecmin(v(xpd.vb_az))
let vb_iso_max_v = rail_iso
let vb_sa_max_v = rail_sa
let vgs_max_v = vgs_max
let sa_boost_low_mv = (sa_low - vlevel) * 1e3
let az_boost_low_mv = (az_low - vlevel) * 1e3
let iso_boost_low_mv = (iso_low - vlevel) * 1e3
let sa_droop_mv = (sa_peak - sa_low) * 1e3
let az_droop_mv = (az_peak - az_low) * 1e3
let iso_droop_mv = (iso_peak - iso_low) * 1e3
let sa_boosted_ns = (sa_down - sa_up) * 1e9
let az_boosted_ns = (az_down - az_up) * 1e9
let iso_boosted_ns = (iso_to - iso_up) * 1e9
print line_max_v rail_max_v vgs_max_v
print az_max_v iso_max_v sa_max_v vb_az_max_v vb_iso_max_v vb_sa_max_v vb_az_min_v
print sa_boost_low_mv az_boost_low_mv iso_boost_low_mv sa_droop_mv az_droop_mv iso_droop_mv
print sa_boosted_ns az_boosted_ns iso_boosted_ns
.endc
.end
