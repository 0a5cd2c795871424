auto-zero inputs at the end of each auto-zero phase that a read ends
.include ../netlist/piste_sense.sp
.include stimulus/inverse_start.ic

vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}

* RCNT = 3
rrcnt0 rcnt0 vddd 1k
rrcnt1 rcnt1 vddd 1k

* Reads of addresses 0, 1, 3 and 2 at the rising edges at 15, 25, 35 and 45 ns return 00, ff,
* 00 and ff, so every auto-zero phase that a read ends follows the reset or a read of the other
* value. The clock then stays low, and the end of that long phase gives each input's settled
* value (piste.settle measures them).
vclk clk_source 0 pwl(0 0 4.95n 0 5.05n {vddd} 9.95n {vddd} 10.05n 0
+ 14.95n 0 15.05n {vddd} 19.95n {vddd} 20.05n 0 24.95n 0 25.05n {vddd} 29.95n {vddd} 30.05n 0
+ 34.95n 0 35.05n {vddd} 39.95n {vddd} 40.05n 0 44.95n 0 45.05n {vddd} 49.95n {vddd} 50.05n 0)
rclk clk_source clk 500
vrst rst_n_source 0 pwl(0 0 7n 0 7.1n {vddd})
rrst rst_n_source rst_n 500
vce ce_source 0 pwl(0 0 11n 0 11.1n {vddd} 47n {vddd} 47.1n 0)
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

.options klu
.tran 20p 64n uic
.save v(vdda) v(vddd) v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
+ v(xdut.az_req) v(xdut.az)
+ v(xdut.xslice0.xsa.in1) v(xdut.xslice1.xsa.in1) v(xdut.xslice2.xsa.in1) v(xdut.xslice3.xsa.in1)
+ v(xdut.xslice4.xsa.in1) v(xdut.xslice5.xsa.in1) v(xdut.xslice6.xsa.in1) v(xdut.xslice7.xsa.in1)
+ v(xdut.xslice0.xsa.in2) v(xdut.xslice1.xsa.in2) v(xdut.xslice2.xsa.in2) v(xdut.xslice3.xsa.in2)
+ v(xdut.xslice4.xsa.in2) v(xdut.xslice5.xsa.in2) v(xdut.xslice6.xsa.in2) v(xdut.xslice7.xsa.in2)

.control
* the cosim bridges would otherwise force trtol to 1
set xtrtol=7
run
let in1_0 = v(xdut.xslice0.xsa.in1)
let in1_1 = v(xdut.xslice1.xsa.in1)
let in1_2 = v(xdut.xslice2.xsa.in1)
let in1_3 = v(xdut.xslice3.xsa.in1)
let in1_4 = v(xdut.xslice4.xsa.in1)
let in1_5 = v(xdut.xslice5.xsa.in1)
let in1_6 = v(xdut.xslice6.xsa.in1)
let in1_7 = v(xdut.xslice7.xsa.in1)
let in2_0 = v(xdut.xslice0.xsa.in2)
let in2_1 = v(xdut.xslice1.xsa.in2)
let in2_2 = v(xdut.xslice2.xsa.in2)
let in2_3 = v(xdut.xslice3.xsa.in2)
let in2_4 = v(xdut.xslice4.xsa.in2)
let in2_5 = v(xdut.xslice5.xsa.in2)
let in2_6 = v(xdut.xslice6.xsa.in2)
let in2_7 = v(xdut.xslice7.xsa.in2)
let az_req = v(xdut.az_req)
let az = v(xdut.az)
write settle.raw vdda vddd az_req az q0 q1 q2 q3 q4 q5 q6 q7
+ in1_0 in1_1 in1_2 in1_3 in1_4 in1_5 in1_6 in1_7 in2_0 in2_1 in2_2 in2_3 in2_4 in2_5 in2_6 in2_7
.endc
.end
