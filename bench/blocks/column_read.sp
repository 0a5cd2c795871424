column read through the row decoder, full array
.include ../../netlist/row_decoder.sp
.include ../../netlist/array.sp
.include ../../netlist/sense_slice.sp

.param vb={vdd+0.17}

vsup vdd 0 {vdd}

* address, row 10 then 5 then 10, every bit flips at each change
va4 a4_src 0 pwl(0 {vdd} 1n {vdd} 1.06n 0 4n 0 4.06n {vdd})
ra4 a4_src a4 1k
va3 a3_src 0 pwl(0 0 1n 0 1.06n {vdd} 4n {vdd} 4.06n 0)
ra3 a3_src a3 1k
va2 a2_src 0 pwl(0 {vdd} 1n {vdd} 1.06n 0 4n 0 4.06n {vdd})
ra2 a2_src a2 1k
va1 a1_src 0 pwl(0 0 1n 0 1.06n {vdd} 4n {vdd} 4.06n 0)
ra1 a1_src a1 1k

* word-line request through a dummy predecoder, as the phase driver makes pdec_en
vreq req_src 0 pwl(0 0 1n 0 1.06n {vdd} 2.5n {vdd} 2.56n 0 4n 0 4.06n {vdd} 5.5n {vdd} 5.56n 0)
rreq req_src req 1k
xdummy req vdd vdd pdec_en vdd 0 decode_and3
xwpdec pdec_en 0 cparasitic c=10.24f

* word-line enable
vwlen wlen_src 0 pwl(0 0 1.4n 0 1.46n {vdd} 2.4n {vdd} 2.46n 0 4.4n 0 4.46n {vdd} 5.4n {vdd} 5.46n 0)
rwlen wlen_src wl_en_in 1k
* buffered like a phase-driver output, because 16 nand3 inputs behind 1 kOhm would slow the edge
xwlb1 wl_en_in wl_enb vdd 0 inv wn=0.5u wp=1u
xwlb2 wl_enb wl_en vdd 0 inv wn=1.5u wp=3u
xwwlen wl_en 0 cparasitic c=5.12f

* precharge and equalise, released before each access
vpre pre_src 0 pwl(0 0 0.6n 0 0.66n {vdd} 2.6n {vdd} 2.66n 0 3.6n 0 3.66n {vdd} 5.6n {vdd} 5.66n 0)
rpre pre_src pre_n 1k
req eq_src eq_n 1k
veq eq_src 0 pwl(0 0 0.6n 0 0.66n {vdd} 2.6n {vdd} 2.66n 0 3.6n 0 3.66n {vdd} 5.6n {vdd} 5.66n 0)

* read mux, even columns selected
vmux0 mux0_src 0 0
rmux0 mux0_src mux0_n 1k
vmux1 mux1_src 0 {vdd}
rmux1 mux1_src mux1_n 1k

xdec a1 a2 a3 a4 pdec_en wl_en
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vdd 0 row_decoder
xarr
+ bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7
+ bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vdd 0 array

* Amplifier lines of a read: az falls after the precharge release, iso stays on and sa_en
* off through the measured window, and nothing is written. az and iso sit about as far
* above vdd as the phase driver boosts them.
vaz az_src 0 pwl(0 {vb} 1.0n {vb} 1.06n 0 2.7n 0 2.76n {vb} 4.0n {vb} 4.06n 0 5.7n 0 5.76n {vb})
raz az_src az 1k
vazb azb_src 0 pwl(0 0 1.0n 0 1.06n {vdd} 2.7n {vdd} 2.76n 0 4.0n 0 4.06n {vdd} 5.7n {vdd} 5.76n 0)
razb azb_src azb 1k
viso iso_src 0 {vb}
riso iso_src iso 1k
vlow low_src 0 0
rsaen low_src sa_en 1k
rdlat low_src dlat 1k
rwr low_src wr_en 1k
rws0 low_src wsel0 1k
rws1 low_src wsel1 1k
rd low_src d 1k

* eight sense slices, column 2i and 2i + 1 into slice i
xs0 bl0 blb0 bl1 blb1 pre_n eq_n mux0_n mux1_n wsel0 wsel1 wr_en d az azb iso sa_en dlat q0 vdd 0 sense_slice
xs1 bl2 blb2 bl3 blb3 pre_n eq_n mux0_n mux1_n wsel0 wsel1 wr_en d az azb iso sa_en dlat q1 vdd 0 sense_slice
xs2 bl4 blb4 bl5 blb5 pre_n eq_n mux0_n mux1_n wsel0 wsel1 wr_en d az azb iso sa_en dlat q2 vdd 0 sense_slice
xs3 bl6 blb6 bl7 blb7 pre_n eq_n mux0_n mux1_n wsel0 wsel1 wr_en d az azb iso sa_en dlat q3 vdd 0 sense_slice
xs4 bl8 blb8 bl9 blb9 pre_n eq_n mux0_n mux1_n wsel0 wsel1 wr_en d az azb iso sa_en dlat q4 vdd 0 sense_slice
xs5 bl10 blb10 bl11 blb11 pre_n eq_n mux0_n mux1_n wsel0 wsel1 wr_en d az azb iso sa_en dlat q5 vdd 0 sense_slice
xs6 bl12 blb12 bl13 blb13 pre_n eq_n mux0_n mux1_n wsel0 wsel1 wr_en d az azb iso sa_en dlat q6 vdd 0 sense_slice
xs7 bl14 blb14 bl15 blb15 pre_n eq_n mux0_n mux1_n wsel0 wsel1 wr_en d az azb iso sa_en dlat q7 vdd 0 sense_slice
xwpre pre_n 0 cparasitic c=10.24f
xweq eq_n 0 cparasitic c=10.24f
xwmux0 mux0_n 0 cparasitic c=10.24f
xwmux1 mux1_n 0 cparasitic c=10.24f
xwaz az 0 cparasitic c=10.24f
xwazb azb 0 cparasitic c=10.24f
xwiso iso 0 cparasitic c=10.24f

* each q drives 10 fF of wire
xwq0 q0 0 cparasitic c=10f
xwq1 q1 0 cparasitic c=10f
xwq2 q2 0 cparasitic c=10f
xwq3 q3 0 cparasitic c=10f
xwq4 q4 0 cparasitic c=10f
xwq5 q5 0 cparasitic c=10f
xwq6 q6 0 cparasitic c=10f
xwq7 q7 0 cparasitic c=10f

* data latches start at 0
.ic v(xs0.xdl.set_n)={vdd} v(xs0.xdl.rst_n)={vdd} v(xs0.xdl.qb_int)={vdd}
.ic v(xs1.xdl.set_n)={vdd} v(xs1.xdl.rst_n)={vdd} v(xs1.xdl.qb_int)={vdd}
.ic v(xs2.xdl.set_n)={vdd} v(xs2.xdl.rst_n)={vdd} v(xs2.xdl.qb_int)={vdd}
.ic v(xs3.xdl.set_n)={vdd} v(xs3.xdl.rst_n)={vdd} v(xs3.xdl.qb_int)={vdd}
.ic v(xs4.xdl.set_n)={vdd} v(xs4.xdl.rst_n)={vdd} v(xs4.xdl.qb_int)={vdd}
.ic v(xs5.xdl.set_n)={vdd} v(xs5.xdl.rst_n)={vdd} v(xs5.xdl.qb_int)={vdd}
.ic v(xs6.xdl.set_n)={vdd} v(xs6.xdl.rst_n)={vdd} v(xs6.xdl.qb_int)={vdd}
.ic v(xs7.xdl.set_n)={vdd} v(xs7.xdl.rst_n)={vdd} v(xs7.xdl.qb_int)={vdd}

* read current fixture: one cell storing 0 with both bitlines held at vdd
vird ird_bl vdd 0
xird ird_bl vdd vdd vdd 0 bitcell

* column 0 reads 0 at row 5 against 1 elsewhere, column 2 reads 1 at row 10 against 0 elsewhere
.ic v(xarr.xcol0.xr0.q)={vdd} v(xarr.xcol0.xr0.qb)=0 v(xarr.xcol0.xr1.q)={vdd} v(xarr.xcol0.xr1.qb)=0
.ic v(xarr.xcol0.xr2.q)={vdd} v(xarr.xcol0.xr2.qb)=0 v(xarr.xcol0.xr3.q)={vdd} v(xarr.xcol0.xr3.qb)=0
.ic v(xarr.xcol0.xr4.q)={vdd} v(xarr.xcol0.xr4.qb)=0 v(xarr.xcol0.xr5.q)=0 v(xarr.xcol0.xr5.qb)={vdd}
.ic v(xarr.xcol0.xr6.q)={vdd} v(xarr.xcol0.xr6.qb)=0 v(xarr.xcol0.xr7.q)={vdd} v(xarr.xcol0.xr7.qb)=0
.ic v(xarr.xcol0.xr8.q)={vdd} v(xarr.xcol0.xr8.qb)=0 v(xarr.xcol0.xr9.q)={vdd} v(xarr.xcol0.xr9.qb)=0
.ic v(xarr.xcol0.xr10.q)={vdd} v(xarr.xcol0.xr10.qb)=0 v(xarr.xcol0.xr11.q)={vdd} v(xarr.xcol0.xr11.qb)=0
.ic v(xarr.xcol0.xr12.q)={vdd} v(xarr.xcol0.xr12.qb)=0 v(xarr.xcol0.xr13.q)={vdd} v(xarr.xcol0.xr13.qb)=0
.ic v(xarr.xcol0.xr14.q)={vdd} v(xarr.xcol0.xr14.qb)=0 v(xarr.xcol0.xr15.q)={vdd} v(xarr.xcol0.xr15.qb)=0
.ic v(xarr.xcol1.xr0.q)={vdd} v(xarr.xcol1.xr0.qb)=0 v(xarr.xcol1.xr1.q)=0 v(xarr.xcol1.xr1.qb)={vdd}
.ic v(xarr.xcol1.xr2.q)={vdd} v(xarr.xcol1.xr2.qb)=0 v(xarr.xcol1.xr3.q)=0 v(xarr.xcol1.xr3.qb)={vdd}
.ic v(xarr.xcol1.xr4.q)={vdd} v(xarr.xcol1.xr4.qb)=0 v(xarr.xcol1.xr5.q)=0 v(xarr.xcol1.xr5.qb)={vdd}
.ic v(xarr.xcol1.xr6.q)={vdd} v(xarr.xcol1.xr6.qb)=0 v(xarr.xcol1.xr7.q)=0 v(xarr.xcol1.xr7.qb)={vdd}
.ic v(xarr.xcol1.xr8.q)={vdd} v(xarr.xcol1.xr8.qb)=0 v(xarr.xcol1.xr9.q)=0 v(xarr.xcol1.xr9.qb)={vdd}
.ic v(xarr.xcol1.xr10.q)={vdd} v(xarr.xcol1.xr10.qb)=0 v(xarr.xcol1.xr11.q)=0 v(xarr.xcol1.xr11.qb)={vdd}
.ic v(xarr.xcol1.xr12.q)={vdd} v(xarr.xcol1.xr12.qb)=0 v(xarr.xcol1.xr13.q)=0 v(xarr.xcol1.xr13.qb)={vdd}
.ic v(xarr.xcol1.xr14.q)={vdd} v(xarr.xcol1.xr14.qb)=0 v(xarr.xcol1.xr15.q)=0 v(xarr.xcol1.xr15.qb)={vdd}
.ic v(xarr.xcol2.xr0.q)=0 v(xarr.xcol2.xr0.qb)={vdd} v(xarr.xcol2.xr1.q)=0 v(xarr.xcol2.xr1.qb)={vdd}
.ic v(xarr.xcol2.xr2.q)=0 v(xarr.xcol2.xr2.qb)={vdd} v(xarr.xcol2.xr3.q)=0 v(xarr.xcol2.xr3.qb)={vdd}
.ic v(xarr.xcol2.xr4.q)=0 v(xarr.xcol2.xr4.qb)={vdd} v(xarr.xcol2.xr5.q)=0 v(xarr.xcol2.xr5.qb)={vdd}
.ic v(xarr.xcol2.xr6.q)=0 v(xarr.xcol2.xr6.qb)={vdd} v(xarr.xcol2.xr7.q)=0 v(xarr.xcol2.xr7.qb)={vdd}
.ic v(xarr.xcol2.xr8.q)=0 v(xarr.xcol2.xr8.qb)={vdd} v(xarr.xcol2.xr9.q)=0 v(xarr.xcol2.xr9.qb)={vdd}
.ic v(xarr.xcol2.xr10.q)={vdd} v(xarr.xcol2.xr10.qb)=0 v(xarr.xcol2.xr11.q)=0 v(xarr.xcol2.xr11.qb)={vdd}
.ic v(xarr.xcol2.xr12.q)=0 v(xarr.xcol2.xr12.qb)={vdd} v(xarr.xcol2.xr13.q)=0 v(xarr.xcol2.xr13.qb)={vdd}
.ic v(xarr.xcol2.xr14.q)=0 v(xarr.xcol2.xr14.qb)={vdd} v(xarr.xcol2.xr15.q)=0 v(xarr.xcol2.xr15.qb)={vdd}
.ic v(xarr.xcol3.xr0.q)={vdd} v(xarr.xcol3.xr0.qb)=0 v(xarr.xcol3.xr1.q)=0 v(xarr.xcol3.xr1.qb)={vdd}
.ic v(xarr.xcol3.xr2.q)={vdd} v(xarr.xcol3.xr2.qb)=0 v(xarr.xcol3.xr3.q)=0 v(xarr.xcol3.xr3.qb)={vdd}
.ic v(xarr.xcol3.xr4.q)={vdd} v(xarr.xcol3.xr4.qb)=0 v(xarr.xcol3.xr5.q)=0 v(xarr.xcol3.xr5.qb)={vdd}
.ic v(xarr.xcol3.xr6.q)={vdd} v(xarr.xcol3.xr6.qb)=0 v(xarr.xcol3.xr7.q)=0 v(xarr.xcol3.xr7.qb)={vdd}
.ic v(xarr.xcol3.xr8.q)={vdd} v(xarr.xcol3.xr8.qb)=0 v(xarr.xcol3.xr9.q)=0 v(xarr.xcol3.xr9.qb)={vdd}
.ic v(xarr.xcol3.xr10.q)={vdd} v(xarr.xcol3.xr10.qb)=0 v(xarr.xcol3.xr11.q)=0 v(xarr.xcol3.xr11.qb)={vdd}
.ic v(xarr.xcol3.xr12.q)={vdd} v(xarr.xcol3.xr12.qb)=0 v(xarr.xcol3.xr13.q)=0 v(xarr.xcol3.xr13.qb)={vdd}
.ic v(xarr.xcol3.xr14.q)={vdd} v(xarr.xcol3.xr14.qb)=0 v(xarr.xcol3.xr15.q)=0 v(xarr.xcol3.xr15.qb)={vdd}
.ic v(xarr.xcol4.xr0.q)=0 v(xarr.xcol4.xr0.qb)={vdd} v(xarr.xcol4.xr1.q)={vdd} v(xarr.xcol4.xr1.qb)=0
.ic v(xarr.xcol4.xr2.q)=0 v(xarr.xcol4.xr2.qb)={vdd} v(xarr.xcol4.xr3.q)={vdd} v(xarr.xcol4.xr3.qb)=0
.ic v(xarr.xcol4.xr4.q)=0 v(xarr.xcol4.xr4.qb)={vdd} v(xarr.xcol4.xr5.q)={vdd} v(xarr.xcol4.xr5.qb)=0
.ic v(xarr.xcol4.xr6.q)=0 v(xarr.xcol4.xr6.qb)={vdd} v(xarr.xcol4.xr7.q)={vdd} v(xarr.xcol4.xr7.qb)=0
.ic v(xarr.xcol4.xr8.q)=0 v(xarr.xcol4.xr8.qb)={vdd} v(xarr.xcol4.xr9.q)={vdd} v(xarr.xcol4.xr9.qb)=0
.ic v(xarr.xcol4.xr10.q)=0 v(xarr.xcol4.xr10.qb)={vdd} v(xarr.xcol4.xr11.q)={vdd} v(xarr.xcol4.xr11.qb)=0
.ic v(xarr.xcol4.xr12.q)=0 v(xarr.xcol4.xr12.qb)={vdd} v(xarr.xcol4.xr13.q)={vdd} v(xarr.xcol4.xr13.qb)=0
.ic v(xarr.xcol4.xr14.q)=0 v(xarr.xcol4.xr14.qb)={vdd} v(xarr.xcol4.xr15.q)={vdd} v(xarr.xcol4.xr15.qb)=0
.ic v(xarr.xcol5.xr0.q)={vdd} v(xarr.xcol5.xr0.qb)=0 v(xarr.xcol5.xr1.q)=0 v(xarr.xcol5.xr1.qb)={vdd}
.ic v(xarr.xcol5.xr2.q)={vdd} v(xarr.xcol5.xr2.qb)=0 v(xarr.xcol5.xr3.q)=0 v(xarr.xcol5.xr3.qb)={vdd}
.ic v(xarr.xcol5.xr4.q)={vdd} v(xarr.xcol5.xr4.qb)=0 v(xarr.xcol5.xr5.q)=0 v(xarr.xcol5.xr5.qb)={vdd}
.ic v(xarr.xcol5.xr6.q)={vdd} v(xarr.xcol5.xr6.qb)=0 v(xarr.xcol5.xr7.q)=0 v(xarr.xcol5.xr7.qb)={vdd}
.ic v(xarr.xcol5.xr8.q)={vdd} v(xarr.xcol5.xr8.qb)=0 v(xarr.xcol5.xr9.q)=0 v(xarr.xcol5.xr9.qb)={vdd}
.ic v(xarr.xcol5.xr10.q)={vdd} v(xarr.xcol5.xr10.qb)=0 v(xarr.xcol5.xr11.q)=0 v(xarr.xcol5.xr11.qb)={vdd}
.ic v(xarr.xcol5.xr12.q)={vdd} v(xarr.xcol5.xr12.qb)=0 v(xarr.xcol5.xr13.q)=0 v(xarr.xcol5.xr13.qb)={vdd}
.ic v(xarr.xcol5.xr14.q)={vdd} v(xarr.xcol5.xr14.qb)=0 v(xarr.xcol5.xr15.q)=0 v(xarr.xcol5.xr15.qb)={vdd}
.ic v(xarr.xcol6.xr0.q)=0 v(xarr.xcol6.xr0.qb)={vdd} v(xarr.xcol6.xr1.q)={vdd} v(xarr.xcol6.xr1.qb)=0
.ic v(xarr.xcol6.xr2.q)=0 v(xarr.xcol6.xr2.qb)={vdd} v(xarr.xcol6.xr3.q)={vdd} v(xarr.xcol6.xr3.qb)=0
.ic v(xarr.xcol6.xr4.q)=0 v(xarr.xcol6.xr4.qb)={vdd} v(xarr.xcol6.xr5.q)={vdd} v(xarr.xcol6.xr5.qb)=0
.ic v(xarr.xcol6.xr6.q)=0 v(xarr.xcol6.xr6.qb)={vdd} v(xarr.xcol6.xr7.q)={vdd} v(xarr.xcol6.xr7.qb)=0
.ic v(xarr.xcol6.xr8.q)=0 v(xarr.xcol6.xr8.qb)={vdd} v(xarr.xcol6.xr9.q)={vdd} v(xarr.xcol6.xr9.qb)=0
.ic v(xarr.xcol6.xr10.q)=0 v(xarr.xcol6.xr10.qb)={vdd} v(xarr.xcol6.xr11.q)={vdd} v(xarr.xcol6.xr11.qb)=0
.ic v(xarr.xcol6.xr12.q)=0 v(xarr.xcol6.xr12.qb)={vdd} v(xarr.xcol6.xr13.q)={vdd} v(xarr.xcol6.xr13.qb)=0
.ic v(xarr.xcol6.xr14.q)=0 v(xarr.xcol6.xr14.qb)={vdd} v(xarr.xcol6.xr15.q)={vdd} v(xarr.xcol6.xr15.qb)=0
.ic v(xarr.xcol7.xr0.q)={vdd} v(xarr.xcol7.xr0.qb)=0 v(xarr.xcol7.xr1.q)=0 v(xarr.xcol7.xr1.qb)={vdd}
.ic v(xarr.xcol7.xr2.q)={vdd} v(xarr.xcol7.xr2.qb)=0 v(xarr.xcol7.xr3.q)=0 v(xarr.xcol7.xr3.qb)={vdd}
.ic v(xarr.xcol7.xr4.q)={vdd} v(xarr.xcol7.xr4.qb)=0 v(xarr.xcol7.xr5.q)=0 v(xarr.xcol7.xr5.qb)={vdd}
.ic v(xarr.xcol7.xr6.q)={vdd} v(xarr.xcol7.xr6.qb)=0 v(xarr.xcol7.xr7.q)=0 v(xarr.xcol7.xr7.qb)={vdd}
.ic v(xarr.xcol7.xr8.q)={vdd} v(xarr.xcol7.xr8.qb)=0 v(xarr.xcol7.xr9.q)=0 v(xarr.xcol7.xr9.qb)={vdd}
.ic v(xarr.xcol7.xr10.q)={vdd} v(xarr.xcol7.xr10.qb)=0 v(xarr.xcol7.xr11.q)=0 v(xarr.xcol7.xr11.qb)={vdd}
.ic v(xarr.xcol7.xr12.q)={vdd} v(xarr.xcol7.xr12.qb)=0 v(xarr.xcol7.xr13.q)=0 v(xarr.xcol7.xr13.qb)={vdd}
.ic v(xarr.xcol7.xr14.q)={vdd} v(xarr.xcol7.xr14.qb)=0 v(xarr.xcol7.xr15.q)=0 v(xarr.xcol7.xr15.qb)={vdd}
.ic v(xarr.xcol8.xr0.q)=0 v(xarr.xcol8.xr0.qb)={vdd} v(xarr.xcol8.xr1.q)={vdd} v(xarr.xcol8.xr1.qb)=0
.ic v(xarr.xcol8.xr2.q)=0 v(xarr.xcol8.xr2.qb)={vdd} v(xarr.xcol8.xr3.q)={vdd} v(xarr.xcol8.xr3.qb)=0
.ic v(xarr.xcol8.xr4.q)=0 v(xarr.xcol8.xr4.qb)={vdd} v(xarr.xcol8.xr5.q)={vdd} v(xarr.xcol8.xr5.qb)=0
.ic v(xarr.xcol8.xr6.q)=0 v(xarr.xcol8.xr6.qb)={vdd} v(xarr.xcol8.xr7.q)={vdd} v(xarr.xcol8.xr7.qb)=0
.ic v(xarr.xcol8.xr8.q)=0 v(xarr.xcol8.xr8.qb)={vdd} v(xarr.xcol8.xr9.q)={vdd} v(xarr.xcol8.xr9.qb)=0
.ic v(xarr.xcol8.xr10.q)=0 v(xarr.xcol8.xr10.qb)={vdd} v(xarr.xcol8.xr11.q)={vdd} v(xarr.xcol8.xr11.qb)=0
.ic v(xarr.xcol8.xr12.q)=0 v(xarr.xcol8.xr12.qb)={vdd} v(xarr.xcol8.xr13.q)={vdd} v(xarr.xcol8.xr13.qb)=0
.ic v(xarr.xcol8.xr14.q)=0 v(xarr.xcol8.xr14.qb)={vdd} v(xarr.xcol8.xr15.q)={vdd} v(xarr.xcol8.xr15.qb)=0
.ic v(xarr.xcol9.xr0.q)={vdd} v(xarr.xcol9.xr0.qb)=0 v(xarr.xcol9.xr1.q)=0 v(xarr.xcol9.xr1.qb)={vdd}
.ic v(xarr.xcol9.xr2.q)={vdd} v(xarr.xcol9.xr2.qb)=0 v(xarr.xcol9.xr3.q)=0 v(xarr.xcol9.xr3.qb)={vdd}
.ic v(xarr.xcol9.xr4.q)={vdd} v(xarr.xcol9.xr4.qb)=0 v(xarr.xcol9.xr5.q)=0 v(xarr.xcol9.xr5.qb)={vdd}
.ic v(xarr.xcol9.xr6.q)={vdd} v(xarr.xcol9.xr6.qb)=0 v(xarr.xcol9.xr7.q)=0 v(xarr.xcol9.xr7.qb)={vdd}
.ic v(xarr.xcol9.xr8.q)={vdd} v(xarr.xcol9.xr8.qb)=0 v(xarr.xcol9.xr9.q)=0 v(xarr.xcol9.xr9.qb)={vdd}
.ic v(xarr.xcol9.xr10.q)={vdd} v(xarr.xcol9.xr10.qb)=0 v(xarr.xcol9.xr11.q)=0 v(xarr.xcol9.xr11.qb)={vdd}
.ic v(xarr.xcol9.xr12.q)={vdd} v(xarr.xcol9.xr12.qb)=0 v(xarr.xcol9.xr13.q)=0 v(xarr.xcol9.xr13.qb)={vdd}
.ic v(xarr.xcol9.xr14.q)={vdd} v(xarr.xcol9.xr14.qb)=0 v(xarr.xcol9.xr15.q)=0 v(xarr.xcol9.xr15.qb)={vdd}
.ic v(xarr.xcol10.xr0.q)=0 v(xarr.xcol10.xr0.qb)={vdd} v(xarr.xcol10.xr1.q)={vdd} v(xarr.xcol10.xr1.qb)=0
.ic v(xarr.xcol10.xr2.q)=0 v(xarr.xcol10.xr2.qb)={vdd} v(xarr.xcol10.xr3.q)={vdd} v(xarr.xcol10.xr3.qb)=0
.ic v(xarr.xcol10.xr4.q)=0 v(xarr.xcol10.xr4.qb)={vdd} v(xarr.xcol10.xr5.q)={vdd} v(xarr.xcol10.xr5.qb)=0
.ic v(xarr.xcol10.xr6.q)=0 v(xarr.xcol10.xr6.qb)={vdd} v(xarr.xcol10.xr7.q)={vdd} v(xarr.xcol10.xr7.qb)=0
.ic v(xarr.xcol10.xr8.q)=0 v(xarr.xcol10.xr8.qb)={vdd} v(xarr.xcol10.xr9.q)={vdd} v(xarr.xcol10.xr9.qb)=0
.ic v(xarr.xcol10.xr10.q)=0 v(xarr.xcol10.xr10.qb)={vdd} v(xarr.xcol10.xr11.q)={vdd} v(xarr.xcol10.xr11.qb)=0
.ic v(xarr.xcol10.xr12.q)=0 v(xarr.xcol10.xr12.qb)={vdd} v(xarr.xcol10.xr13.q)={vdd} v(xarr.xcol10.xr13.qb)=0
.ic v(xarr.xcol10.xr14.q)=0 v(xarr.xcol10.xr14.qb)={vdd} v(xarr.xcol10.xr15.q)={vdd} v(xarr.xcol10.xr15.qb)=0
.ic v(xarr.xcol11.xr0.q)={vdd} v(xarr.xcol11.xr0.qb)=0 v(xarr.xcol11.xr1.q)=0 v(xarr.xcol11.xr1.qb)={vdd}
.ic v(xarr.xcol11.xr2.q)={vdd} v(xarr.xcol11.xr2.qb)=0 v(xarr.xcol11.xr3.q)=0 v(xarr.xcol11.xr3.qb)={vdd}
.ic v(xarr.xcol11.xr4.q)={vdd} v(xarr.xcol11.xr4.qb)=0 v(xarr.xcol11.xr5.q)=0 v(xarr.xcol11.xr5.qb)={vdd}
.ic v(xarr.xcol11.xr6.q)={vdd} v(xarr.xcol11.xr6.qb)=0 v(xarr.xcol11.xr7.q)=0 v(xarr.xcol11.xr7.qb)={vdd}
.ic v(xarr.xcol11.xr8.q)={vdd} v(xarr.xcol11.xr8.qb)=0 v(xarr.xcol11.xr9.q)=0 v(xarr.xcol11.xr9.qb)={vdd}
.ic v(xarr.xcol11.xr10.q)={vdd} v(xarr.xcol11.xr10.qb)=0 v(xarr.xcol11.xr11.q)=0 v(xarr.xcol11.xr11.qb)={vdd}
.ic v(xarr.xcol11.xr12.q)={vdd} v(xarr.xcol11.xr12.qb)=0 v(xarr.xcol11.xr13.q)=0 v(xarr.xcol11.xr13.qb)={vdd}
.ic v(xarr.xcol11.xr14.q)={vdd} v(xarr.xcol11.xr14.qb)=0 v(xarr.xcol11.xr15.q)=0 v(xarr.xcol11.xr15.qb)={vdd}
.ic v(xarr.xcol12.xr0.q)=0 v(xarr.xcol12.xr0.qb)={vdd} v(xarr.xcol12.xr1.q)={vdd} v(xarr.xcol12.xr1.qb)=0
.ic v(xarr.xcol12.xr2.q)=0 v(xarr.xcol12.xr2.qb)={vdd} v(xarr.xcol12.xr3.q)={vdd} v(xarr.xcol12.xr3.qb)=0
.ic v(xarr.xcol12.xr4.q)=0 v(xarr.xcol12.xr4.qb)={vdd} v(xarr.xcol12.xr5.q)={vdd} v(xarr.xcol12.xr5.qb)=0
.ic v(xarr.xcol12.xr6.q)=0 v(xarr.xcol12.xr6.qb)={vdd} v(xarr.xcol12.xr7.q)={vdd} v(xarr.xcol12.xr7.qb)=0
.ic v(xarr.xcol12.xr8.q)=0 v(xarr.xcol12.xr8.qb)={vdd} v(xarr.xcol12.xr9.q)={vdd} v(xarr.xcol12.xr9.qb)=0
.ic v(xarr.xcol12.xr10.q)=0 v(xarr.xcol12.xr10.qb)={vdd} v(xarr.xcol12.xr11.q)={vdd} v(xarr.xcol12.xr11.qb)=0
.ic v(xarr.xcol12.xr12.q)=0 v(xarr.xcol12.xr12.qb)={vdd} v(xarr.xcol12.xr13.q)={vdd} v(xarr.xcol12.xr13.qb)=0
.ic v(xarr.xcol12.xr14.q)=0 v(xarr.xcol12.xr14.qb)={vdd} v(xarr.xcol12.xr15.q)={vdd} v(xarr.xcol12.xr15.qb)=0
.ic v(xarr.xcol13.xr0.q)={vdd} v(xarr.xcol13.xr0.qb)=0 v(xarr.xcol13.xr1.q)=0 v(xarr.xcol13.xr1.qb)={vdd}
.ic v(xarr.xcol13.xr2.q)={vdd} v(xarr.xcol13.xr2.qb)=0 v(xarr.xcol13.xr3.q)=0 v(xarr.xcol13.xr3.qb)={vdd}
.ic v(xarr.xcol13.xr4.q)={vdd} v(xarr.xcol13.xr4.qb)=0 v(xarr.xcol13.xr5.q)=0 v(xarr.xcol13.xr5.qb)={vdd}
.ic v(xarr.xcol13.xr6.q)={vdd} v(xarr.xcol13.xr6.qb)=0 v(xarr.xcol13.xr7.q)=0 v(xarr.xcol13.xr7.qb)={vdd}
.ic v(xarr.xcol13.xr8.q)={vdd} v(xarr.xcol13.xr8.qb)=0 v(xarr.xcol13.xr9.q)=0 v(xarr.xcol13.xr9.qb)={vdd}
.ic v(xarr.xcol13.xr10.q)={vdd} v(xarr.xcol13.xr10.qb)=0 v(xarr.xcol13.xr11.q)=0 v(xarr.xcol13.xr11.qb)={vdd}
.ic v(xarr.xcol13.xr12.q)={vdd} v(xarr.xcol13.xr12.qb)=0 v(xarr.xcol13.xr13.q)=0 v(xarr.xcol13.xr13.qb)={vdd}
.ic v(xarr.xcol13.xr14.q)={vdd} v(xarr.xcol13.xr14.qb)=0 v(xarr.xcol13.xr15.q)=0 v(xarr.xcol13.xr15.qb)={vdd}
.ic v(xarr.xcol14.xr0.q)=0 v(xarr.xcol14.xr0.qb)={vdd} v(xarr.xcol14.xr1.q)={vdd} v(xarr.xcol14.xr1.qb)=0
.ic v(xarr.xcol14.xr2.q)=0 v(xarr.xcol14.xr2.qb)={vdd} v(xarr.xcol14.xr3.q)={vdd} v(xarr.xcol14.xr3.qb)=0
.ic v(xarr.xcol14.xr4.q)=0 v(xarr.xcol14.xr4.qb)={vdd} v(xarr.xcol14.xr5.q)={vdd} v(xarr.xcol14.xr5.qb)=0
.ic v(xarr.xcol14.xr6.q)=0 v(xarr.xcol14.xr6.qb)={vdd} v(xarr.xcol14.xr7.q)={vdd} v(xarr.xcol14.xr7.qb)=0
.ic v(xarr.xcol14.xr8.q)=0 v(xarr.xcol14.xr8.qb)={vdd} v(xarr.xcol14.xr9.q)={vdd} v(xarr.xcol14.xr9.qb)=0
.ic v(xarr.xcol14.xr10.q)=0 v(xarr.xcol14.xr10.qb)={vdd} v(xarr.xcol14.xr11.q)={vdd} v(xarr.xcol14.xr11.qb)=0
.ic v(xarr.xcol14.xr12.q)=0 v(xarr.xcol14.xr12.qb)={vdd} v(xarr.xcol14.xr13.q)={vdd} v(xarr.xcol14.xr13.qb)=0
.ic v(xarr.xcol14.xr14.q)=0 v(xarr.xcol14.xr14.qb)={vdd} v(xarr.xcol14.xr15.q)={vdd} v(xarr.xcol14.xr15.qb)=0
.ic v(xarr.xcol15.xr0.q)={vdd} v(xarr.xcol15.xr0.qb)=0 v(xarr.xcol15.xr1.q)=0 v(xarr.xcol15.xr1.qb)={vdd}
.ic v(xarr.xcol15.xr2.q)={vdd} v(xarr.xcol15.xr2.qb)=0 v(xarr.xcol15.xr3.q)=0 v(xarr.xcol15.xr3.qb)={vdd}
.ic v(xarr.xcol15.xr4.q)={vdd} v(xarr.xcol15.xr4.qb)=0 v(xarr.xcol15.xr5.q)=0 v(xarr.xcol15.xr5.qb)={vdd}
.ic v(xarr.xcol15.xr6.q)={vdd} v(xarr.xcol15.xr6.qb)=0 v(xarr.xcol15.xr7.q)=0 v(xarr.xcol15.xr7.qb)={vdd}
.ic v(xarr.xcol15.xr8.q)={vdd} v(xarr.xcol15.xr8.qb)=0 v(xarr.xcol15.xr9.q)=0 v(xarr.xcol15.xr9.qb)={vdd}
.ic v(xarr.xcol15.xr10.q)={vdd} v(xarr.xcol15.xr10.qb)=0 v(xarr.xcol15.xr11.q)=0 v(xarr.xcol15.xr11.qb)={vdd}
.ic v(xarr.xcol15.xr12.q)={vdd} v(xarr.xcol15.xr12.qb)=0 v(xarr.xcol15.xr13.q)=0 v(xarr.xcol15.xr13.qb)={vdd}
.ic v(xarr.xcol15.xr14.q)={vdd} v(xarr.xcol15.xr14.qb)=0 v(xarr.xcol15.xr15.q)=0 v(xarr.xcol15.xr15.qb)={vdd}
.ic v(xird.q)=0 v(xird.qb)={vdd}

.control
save vdd wl_en bl0 blb0 bl2 blb2 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 xarr.xcol0.xr5.q xarr.xcol2.xr10.q vird#branch
tran 5p 6n
let vs = v(vdd)[0]
let v10 = 0.1 * vs
let v50 = 0.5 * vs
let v90 = 0.9 * vs
let vd20 = vs - 0.02
let vd120 = vs - 0.12

* word line
meas tran t_wlr trig v(wl5) val=$&v10 rise=1 targ v(wl5) val=$&v90 rise=1
meas tran t_wld trig v(wl_en) val=$&v50 rise=1 targ v(wl5) val=$&v50 rise=1
meas tran t_wlr2 trig v(wl10) val=$&v10 rise=1 targ v(wl10) val=$&v90 rise=1
meas tran t_wld2 trig v(wl_en) val=$&v50 rise=2 targ v(wl10) val=$&v50 rise=1
meas tran t_wl5 when v(wl5)=$&v50 rise=1
meas tran t_wl10 when v(wl10)=$&v50 rise=1

* bitline slew over the first 100 mV of droop
meas tran t0a when v(bl0)=$&vd20 fall=1
meas tran t0b when v(bl0)=$&vd120 fall=1
meas tran t1a when v(blb2)=$&vd20 fall=1 td=4n
meas tran t1b when v(blb2)=$&vd120 fall=1 td=4n

* differential 0.3 ns after the word line
let td0 = t_wl5 + 0.3n
let td1 = t_wl10 + 0.3n
let dd0 = v(blb0) - v(bl0)
let dd1 = v(bl2) - v(blb2)
meas tran d0 find dd0 at=$&td0
meas tran d1 find dd1 at=$&td1

* read current
meas tran ird find i(vird) at=1n

* unselected word lines while the address changes and the row is read
meas tran u0_0 max v(wl0) from=0.9n to=3.9n
meas tran u0_1 max v(wl1) from=0.9n to=3.9n
meas tran u0_2 max v(wl2) from=0.9n to=3.9n
meas tran u0_3 max v(wl3) from=0.9n to=3.9n
meas tran u0_4 max v(wl4) from=0.9n to=3.9n
meas tran u0_6 max v(wl6) from=0.9n to=3.9n
meas tran u0_7 max v(wl7) from=0.9n to=3.9n
meas tran u0_8 max v(wl8) from=0.9n to=3.9n
meas tran u0_9 max v(wl9) from=0.9n to=3.9n
meas tran u0_10 max v(wl10) from=0.9n to=3.9n
meas tran u0_11 max v(wl11) from=0.9n to=3.9n
meas tran u0_12 max v(wl12) from=0.9n to=3.9n
meas tran u0_13 max v(wl13) from=0.9n to=3.9n
meas tran u0_14 max v(wl14) from=0.9n to=3.9n
meas tran u0_15 max v(wl15) from=0.9n to=3.9n
meas tran u1_0 max v(wl0) from=3.9n to=6.0n
meas tran u1_1 max v(wl1) from=3.9n to=6.0n
meas tran u1_2 max v(wl2) from=3.9n to=6.0n
meas tran u1_3 max v(wl3) from=3.9n to=6.0n
meas tran u1_4 max v(wl4) from=3.9n to=6.0n
meas tran u1_5 max v(wl5) from=3.9n to=6.0n
meas tran u1_6 max v(wl6) from=3.9n to=6.0n
meas tran u1_7 max v(wl7) from=3.9n to=6.0n
meas tran u1_8 max v(wl8) from=3.9n to=6.0n
meas tran u1_9 max v(wl9) from=3.9n to=6.0n
meas tran u1_11 max v(wl11) from=3.9n to=6.0n
meas tran u1_12 max v(wl12) from=3.9n to=6.0n
meas tran u1_13 max v(wl13) from=3.9n to=6.0n
meas tran u1_14 max v(wl14) from=3.9n to=6.0n
meas tran u1_15 max v(wl15) from=3.9n to=6.0n
compose upeaks values $&u0_0 $&u0_1 $&u0_2 $&u0_3 $&u0_4 $&u0_6 $&u0_7 $&u0_8 $&u0_9 $&u0_10 $&u0_11 $&u0_12 $&u0_13 $&u0_14 $&u0_15 $&u1_0 $&u1_1 $&u1_2 $&u1_3 $&u1_4 $&u1_5 $&u1_6 $&u1_7 $&u1_8 $&u1_9 $&u1_11 $&u1_12 $&u1_13 $&u1_14 $&u1_15

* stored data after both reads
meas tran q0_end find v(xarr.xcol0.xr5.q) at=5.9n
meas tran q1_end find v(xarr.xcol2.xr10.q) at=5.9n

let wl_rise = t_wlr * 1e12
let wl_delay = t_wld * 1e12
let wl_rise_row10 = t_wlr2 * 1e12
let wl_delay_row10 = t_wld2 * 1e12
let slew0 = 0.1 / (t0b - t0a) * 1e-9
let slew1 = 0.1 / (t1b - t1a) * 1e-9
let diff0 = d0 * 1e3
let diff1 = d1 * 1e3
let iread = abs(ird) * 1e6
let upk = vecmax(upeaks) * 1e3
let flips = (q0_end gt v50) + (q1_end lt v50)
echo "wl_rise_ps = $&wl_rise"
echo "wl_delay_ps = $&wl_delay"
echo "wl_rise_row10_ps = $&wl_rise_row10"
echo "wl_delay_row10_ps = $&wl_delay_row10"
echo "cell_read_ua = $&iread"
echo "bl_slew_read0_mv_per_ps = $&slew0"
echo "bl_slew_read1_mv_per_ps = $&slew1"
echo "bl_diff_read0_mv = $&diff0"
echo "bl_diff_read1_mv = $&diff1"
echo "unselected_wl_peak_mv = $&upk"
echo "read_flips = $&flips"
rusage
.endc
.end
