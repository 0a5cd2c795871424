* the macro between its pin drivers and loads, shared by the three macro decks

vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}

* RCNT = 3, eight replica cells, the recommended count
rrcnt0 rcnt0 vddd 1k
rrcnt1 rcnt1 vddd 1k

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

* The macro runs at the default tolerance and a 50 ps step ceiling, which moved access time by
* under 0.03 ns and read energy by under 0.3% against reltol=1e-4 and 20 ps, at a third of the time.
.options reltol=1e-3 klu
.tran 50p {stop_time} uic
.save v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) i(vvdda) v(vdda)
+ v(xdut.sa_en) v(xdut.iso) v(xdut.pre_n) v(xdut.rwl) v(xdut.az)
+ v(xdut.wl0) v(xdut.wl1) v(xdut.wl2) v(xdut.wl3) v(xdut.wl4) v(xdut.wl5) v(xdut.wl6) v(xdut.wl7)
+ v(xdut.wl8) v(xdut.wl9) v(xdut.wl10) v(xdut.wl11) v(xdut.wl12) v(xdut.wl13) v(xdut.wl14) v(xdut.wl15)
+ v(xdut.xslice0.bl_mx) v(xdut.xslice1.bl_mx) v(xdut.xslice2.bl_mx) v(xdut.xslice3.bl_mx)
+ v(xdut.xslice4.bl_mx) v(xdut.xslice5.bl_mx) v(xdut.xslice6.bl_mx) v(xdut.xslice7.bl_mx)
+ v(xdut.xslice0.blb_mx) v(xdut.xslice1.blb_mx) v(xdut.xslice2.blb_mx) v(xdut.xslice3.blb_mx)
+ v(xdut.xslice4.blb_mx) v(xdut.xslice5.blb_mx) v(xdut.xslice6.blb_mx) v(xdut.xslice7.blb_mx)

.control
* the cosim bridges would otherwise force trtol to 1 and triple the run time
set xtrtol=7
run
let ivdda = i(vvdda)
let sa_en = v(xdut.sa_en)
let iso = v(xdut.iso)
let pre_n = v(xdut.pre_n)
let rwl = v(xdut.rwl)
let az = v(xdut.az)
let wl0 = v(xdut.wl0)
let wl1 = v(xdut.wl1)
let wl2 = v(xdut.wl2)
let wl3 = v(xdut.wl3)
let wl4 = v(xdut.wl4)
let wl5 = v(xdut.wl5)
let wl6 = v(xdut.wl6)
let wl7 = v(xdut.wl7)
let wl8 = v(xdut.wl8)
let wl9 = v(xdut.wl9)
let wl10 = v(xdut.wl10)
let wl11 = v(xdut.wl11)
let wl12 = v(xdut.wl12)
let wl13 = v(xdut.wl13)
let wl14 = v(xdut.wl14)
let wl15 = v(xdut.wl15)
let blmx0 = v(xdut.xslice0.bl_mx)
let blmx1 = v(xdut.xslice1.bl_mx)
let blmx2 = v(xdut.xslice2.bl_mx)
let blmx3 = v(xdut.xslice3.bl_mx)
let blmx4 = v(xdut.xslice4.bl_mx)
let blmx5 = v(xdut.xslice5.bl_mx)
let blmx6 = v(xdut.xslice6.bl_mx)
let blmx7 = v(xdut.xslice7.bl_mx)
let blbmx0 = v(xdut.xslice0.blb_mx)
let blbmx1 = v(xdut.xslice1.blb_mx)
let blbmx2 = v(xdut.xslice2.blb_mx)
let blbmx3 = v(xdut.xslice3.blb_mx)
let blbmx4 = v(xdut.xslice4.blb_mx)
let blbmx5 = v(xdut.xslice5.blb_mx)
let blbmx6 = v(xdut.xslice6.blb_mx)
let blbmx7 = v(xdut.xslice7.blb_mx)
write macro.raw clk q0 q1 q2 q3 q4 q5 q6 q7 vdda ivdda sa_en iso pre_n rwl az
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ blmx0 blmx1 blmx2 blmx3 blmx4 blmx5 blmx6 blmx7 blbmx0 blbmx1 blbmx2 blbmx3 blbmx4 blbmx5 blbmx6 blbmx7
.endc
