standby current of the macro with the clock held low and held high
.include ../../netlist/piste_sense.sp
.include ../stimulus/checker_start.ic

vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}

* reset released at 7 ns, reads of words 0 and 1 at 15 and 25 ns, clock held low from 30 ns,
* then one idle rising edge at 330 ns and the clock held high to the end
vclk clk_source 0 pwl(0 0 4.95n 0 5.05n {vddd} 9.95n {vddd} 10.05n 0 14.95n 0 15.05n {vddd}
+ 19.95n {vddd} 20.05n 0 24.95n 0 25.05n {vddd} 29.95n {vddd} 30.05n 0 329.95n 0 330.05n {vddd})
rclk clk_source clk 500
vrst rst_source 0 pwl(0 0 7n 0 7.1n {vddd})
rrst rst_source rst_n 500
vce ce_source 0 pwl(0 0 11n 0 11.1n {vddd} 26n {vddd} 26.1n 0)
rce ce_source ce 500
va0 a0_source 0 pwl(0 0 21n 0 21.1n {vddd} 26n {vddd} 26.1n 0)
ra0 a0_source a0 500
vlow low_source 0 0
rwe low_source we 500
ra1 low_source a1 500
ra2 low_source a2 500
ra3 low_source a3 500
ra4 low_source a4 500
rd0 low_source d0 500
rd1 low_source d1 500
rd2 low_source d2 500
rd3 low_source d3 500
rd4 low_source d4 500
rd5 low_source d5 500
rd6 low_source d6 500
rd7 low_source d7 500

* count of two replica cells
rrcnt0 rcnt0 0 1k
rrcnt1 rcnt1 0 1k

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

* Nothing switches in the two holds, so a 1 ns step ceiling there costs no accuracy in an
* average; the reads are stepped by the truncation error.
.options reltol=1e-3

.control
* the cosim bridges would otherwise force trtol to 1 and triple the run time
set xtrtol=7
save v(vdda) i(vvdda) v(xdut.az) v(xdut.pre_n) v(xdut.sa_en) v(q0) v(q1)
tran 50p 631n 0 1n uic
let half = v(vdda)[0]/2

* state in each window: az on in the low hold, precharge on and az off in the high hold
meas tran az_low_hold min v(xdut.az) from=230n to=330n
meas tran pre_low_hold min v(xdut.pre_n) from=230n to=330n
meas tran az_high_hold max v(xdut.az) from=530n to=630n
meas tran pre_high_hold max v(xdut.pre_n) from=530n to=630n
meas tran idda_low avg i(vvdda) from=230n to=330n
meas tran idda_high avg i(vvdda) from=530n to=630n

if (az_low_hold gt half) & (pre_low_hold gt half) & (az_high_hold lt half) & (pre_high_hold lt half)
  let idda_low_ua = -1e6*idda_low
  let idda_high_ua = -1e6*idda_high
  echo "idda_low_ua = $&idda_low_ua"
  echo "idda_high_ua = $&idda_high_ua"
else
  echo "no figure: the macro is not in the expected state in a hold window"
end
.endc
.end
