replica bitline delay against a data column
.include ../../netlist/replica_column.sp
.include ../../netlist/row_decoder.sp
.include ../../netlist/array.sp
.include ../../netlist/sense_slice.sp
.include ../../netlist/phase_driver.sp

.param vb={vdd+0.17}

vsup vdd 0 {vdd}

* one word-line enable edge feeds every row stage through its own 1 kOhm
vwlen wlen_src 0 pwl(0 0 1n 0 1.06n {vdd} 2.5n {vdd} 2.56n 0)
rwld wlen_src en_data 1k
rwlr0 wlen_src en_rep0 1k
rwlr1 wlen_src en_rep1 1k
rwlr2 wlen_src en_rep2 1k
rwlr3 wlen_src en_rep3 1k

* precharge and equalise released before the access
vpre pre_src 0 pwl(0 0 0.5n 0 0.56n {vdd})
rpre pre_src pre_n 1k
req pre_src eq_n 1k
rrpre0 pre_src rpre_n0 1k
rrpre1 pre_src rpre_n1 1k
rrpre2 pre_src rpre_n2 1k
rrpre3 pre_src rpre_n3 1k
vmux0 mux0_src 0 0
rmux0 mux0_src mux0_n 1k
vmux1 mux1_src 0 {vdd}
rmux1 mux1_src mux1_n 1k

* data row 5, other word lines held low
xrowd en_data vdd vdd wl5 vdd 0 row_driver
xarr
+ bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7
+ bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15
+ 0 0 0 0 0 wl5 0 0 0 0 0 0 0 0 0 0
+ vdd 0 array

* Amplifier lines of a read: az falls after the precharge release, iso stays on and sa_en
* off through the measured window, and nothing is written. az and iso sit about as far
* above vdd as the phase driver boosts them.
vaz az_src 0 pwl(0 {vb} 0.7n {vb} 0.76n 0)
raz az_src az 1k
vazb azb_src 0 pwl(0 0 0.7n 0 0.76n {vdd})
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

* replica columns, one for each count, each behind its own replica word-line stage
vrc0_0 rc0_src0 0 0
rrc0_0 rc0_src0 rcnt0_0 1k
vrc1_0 rc1_src0 0 0
rrc1_0 rc1_src0 rcnt1_0 1k
xrowr0 en_rep0 rwl0 vdd 0 phase_rwl_driver
xrep0 rwl0 rpre_n0 rcnt0_0 rcnt1_0 rbl0 done0 vdd 0 replica_column
* done latch and isolation gates of the phase driver, and wire
xdset0 done0 vdd 0 dset0 vdd 0 phase_aoi21 wn=0.8u wp=0.8u
xish0 vdd done0 vdd 0 0 0 0 ish0 vdd 0 phase_iso_hold
xwdone0 done0 0 cparasitic c=3f
vrc0_1 rc0_src1 0 {vdd}
rrc0_1 rc0_src1 rcnt0_1 1k
vrc1_1 rc1_src1 0 0
rrc1_1 rc1_src1 rcnt1_1 1k
xrowr1 en_rep1 rwl1 vdd 0 phase_rwl_driver
xrep1 rwl1 rpre_n1 rcnt0_1 rcnt1_1 rbl1 done1 vdd 0 replica_column
* done latch and isolation gates of the phase driver, and wire
xdset1 done1 vdd 0 dset1 vdd 0 phase_aoi21 wn=0.8u wp=0.8u
xish1 vdd done1 vdd 0 0 0 0 ish1 vdd 0 phase_iso_hold
xwdone1 done1 0 cparasitic c=3f
vrc0_2 rc0_src2 0 0
rrc0_2 rc0_src2 rcnt0_2 1k
vrc1_2 rc1_src2 0 {vdd}
rrc1_2 rc1_src2 rcnt1_2 1k
xrowr2 en_rep2 rwl2 vdd 0 phase_rwl_driver
xrep2 rwl2 rpre_n2 rcnt0_2 rcnt1_2 rbl2 done2 vdd 0 replica_column
* done latch and isolation gates of the phase driver, and wire
xdset2 done2 vdd 0 dset2 vdd 0 phase_aoi21 wn=0.8u wp=0.8u
xish2 vdd done2 vdd 0 0 0 0 ish2 vdd 0 phase_iso_hold
xwdone2 done2 0 cparasitic c=3f
vrc0_3 rc0_src3 0 {vdd}
rrc0_3 rc0_src3 rcnt0_3 1k
vrc1_3 rc1_src3 0 {vdd}
rrc1_3 rc1_src3 rcnt1_3 1k
xrowr3 en_rep3 rwl3 vdd 0 phase_rwl_driver
xrep3 rwl3 rpre_n3 rcnt0_3 rcnt1_3 rbl3 done3 vdd 0 replica_column
* done latch and isolation gates of the phase driver, and wire
xdset3 done3 vdd 0 dset3 vdd 0 phase_aoi21 wn=0.8u wp=0.8u
xish3 vdd done3 vdd 0 0 0 0 ish3 vdd 0 phase_iso_hold
xwdone3 done3 0 cparasitic c=3f

* column 0 reads 0 against 1 elsewhere, column 2 reads 1 against 0 elsewhere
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
.ic v(xarr.xcol2.xr4.q)=0 v(xarr.xcol2.xr4.qb)={vdd} v(xarr.xcol2.xr5.q)={vdd} v(xarr.xcol2.xr5.qb)=0
.ic v(xarr.xcol2.xr6.q)=0 v(xarr.xcol2.xr6.qb)={vdd} v(xarr.xcol2.xr7.q)=0 v(xarr.xcol2.xr7.qb)={vdd}
.ic v(xarr.xcol2.xr8.q)=0 v(xarr.xcol2.xr8.qb)={vdd} v(xarr.xcol2.xr9.q)=0 v(xarr.xcol2.xr9.qb)={vdd}
.ic v(xarr.xcol2.xr10.q)=0 v(xarr.xcol2.xr10.qb)={vdd} v(xarr.xcol2.xr11.q)=0 v(xarr.xcol2.xr11.qb)={vdd}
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

.control
save vdd wl5 bl0 blb0 bl2 blb2 xs0.bl_mx xs0.blb_mx xs1.bl_mx xs1.blb_mx rwl0 rbl0 done0 rwl1 rbl1 done1 rwl2 rbl2 done2 rwl3 rbl3 done3
tran 5p 2.5n
let vs = v(vdd)[0]
let v50 = 0.5 * vs
let diff0 = v(blb0) - v(bl0)
let diff1 = v(bl2) - v(blb2)
let mdiff0 = v(xs0.blb_mx) - v(xs0.bl_mx)
let mdiff1 = v(xs1.bl_mx) - v(xs1.blb_mx)
meas tran t_wl when v(wl5)=$&v50 rise=1

* count 2
meas tran t_rwl0 when v(rwl0)=$&v50 rise=1
meas tran t_done0 when v(done0)=$&v50 rise=1
let t_sa0 = t_done0 + 0.15n
meas tran da0 find diff0 at=$&t_done0
meas tran db0 find diff1 at=$&t_done0
meas tran sa0 find diff0 at=$&t_sa0
meas tran sb0 find diff1 at=$&t_sa0
let delay0 = (t_done0 - t_rwl0) * 1e12
let skew0 = (t_wl - t_rwl0) * 1e12
meas tran ma0 find mdiff0 at=$&t_sa0
meas tran mb0 find mdiff1 at=$&t_sa0
let done_diff0 = (da0 + db0 - abs(da0 - db0)) * 0.5e3
let sa_diff0 = (sa0 + sb0 - abs(sa0 - sb0)) * 0.5e3
let mx_diff0 = (ma0 + mb0 - abs(ma0 - mb0)) * 0.5e3
echo "rbl_delay_rcnt0_ps = $&delay0"
echo "bl_diff_at_done_rcnt0_mv = $&done_diff0"
echo "bl_diff_done_150ps_rcnt0_mv = $&sa_diff0"
echo "mux_diff_done_150ps_rcnt0_mv = $&mx_diff0"
echo "wl_skew_rcnt0_ps = $&skew0"

* count 4
meas tran t_rwl1 when v(rwl1)=$&v50 rise=1
meas tran t_done1 when v(done1)=$&v50 rise=1
let t_sa1 = t_done1 + 0.15n
meas tran da1 find diff0 at=$&t_done1
meas tran db1 find diff1 at=$&t_done1
meas tran sa1 find diff0 at=$&t_sa1
meas tran sb1 find diff1 at=$&t_sa1
let delay1 = (t_done1 - t_rwl1) * 1e12
let skew1 = (t_wl - t_rwl1) * 1e12
meas tran ma1 find mdiff0 at=$&t_sa1
meas tran mb1 find mdiff1 at=$&t_sa1
let done_diff1 = (da1 + db1 - abs(da1 - db1)) * 0.5e3
let sa_diff1 = (sa1 + sb1 - abs(sa1 - sb1)) * 0.5e3
let mx_diff1 = (ma1 + mb1 - abs(ma1 - mb1)) * 0.5e3
echo "rbl_delay_rcnt1_ps = $&delay1"
echo "bl_diff_at_done_rcnt1_mv = $&done_diff1"
echo "bl_diff_done_150ps_rcnt1_mv = $&sa_diff1"
echo "mux_diff_done_150ps_rcnt1_mv = $&mx_diff1"
echo "wl_skew_rcnt1_ps = $&skew1"

* count 6
meas tran t_rwl2 when v(rwl2)=$&v50 rise=1
meas tran t_done2 when v(done2)=$&v50 rise=1
let t_sa2 = t_done2 + 0.15n
meas tran da2 find diff0 at=$&t_done2
meas tran db2 find diff1 at=$&t_done2
meas tran sa2 find diff0 at=$&t_sa2
meas tran sb2 find diff1 at=$&t_sa2
let delay2 = (t_done2 - t_rwl2) * 1e12
let skew2 = (t_wl - t_rwl2) * 1e12
meas tran ma2 find mdiff0 at=$&t_sa2
meas tran mb2 find mdiff1 at=$&t_sa2
let done_diff2 = (da2 + db2 - abs(da2 - db2)) * 0.5e3
let sa_diff2 = (sa2 + sb2 - abs(sa2 - sb2)) * 0.5e3
let mx_diff2 = (ma2 + mb2 - abs(ma2 - mb2)) * 0.5e3
echo "rbl_delay_rcnt2_ps = $&delay2"
echo "bl_diff_at_done_rcnt2_mv = $&done_diff2"
echo "bl_diff_done_150ps_rcnt2_mv = $&sa_diff2"
echo "mux_diff_done_150ps_rcnt2_mv = $&mx_diff2"
echo "wl_skew_rcnt2_ps = $&skew2"

* count 8
meas tran t_rwl3 when v(rwl3)=$&v50 rise=1
meas tran t_done3 when v(done3)=$&v50 rise=1
let t_sa3 = t_done3 + 0.15n
meas tran da3 find diff0 at=$&t_done3
meas tran db3 find diff1 at=$&t_done3
meas tran sa3 find diff0 at=$&t_sa3
meas tran sb3 find diff1 at=$&t_sa3
let delay3 = (t_done3 - t_rwl3) * 1e12
let skew3 = (t_wl - t_rwl3) * 1e12
meas tran ma3 find mdiff0 at=$&t_sa3
meas tran mb3 find mdiff1 at=$&t_sa3
let done_diff3 = (da3 + db3 - abs(da3 - db3)) * 0.5e3
let sa_diff3 = (sa3 + sb3 - abs(sa3 - sb3)) * 0.5e3
let mx_diff3 = (ma3 + mb3 - abs(ma3 - mb3)) * 0.5e3
echo "rbl_delay_rcnt3_ps = $&delay3"
echo "bl_diff_at_done_rcnt3_mv = $&done_diff3"
echo "bl_diff_done_150ps_rcnt3_mv = $&sa_diff3"
echo "mux_diff_done_150ps_rcnt3_mv = $&mx_diff3"
echo "wl_skew_rcnt3_ps = $&skew3"
rusage
.endc
.end
