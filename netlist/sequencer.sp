.subckt sequencer clk rst_n ce we a0 a1 a2 a3 a4
+ d0 d1 d2 d3 d4 d5 d6 d7 done
+ a_q0 a_q1 a_q2 a_q3 a_q4 d_q0 d_q1 d_q2 d_q3 d_q4 d_q5 d_q6 d_q7
+ az_req wl_req rd_req wr_req lat_req pre_req vddd vss

* input buffers
xin_clk clk_buf clk vddd vss sg13g2_buf_1
xin_rst_n rst_n_buf rst_n vddd vss sg13g2_buf_1
xin_ce ce_buf ce vddd vss sg13g2_buf_1
xin_we we_buf we vddd vss sg13g2_buf_1
xin_a0 a0_buf a0 vddd vss sg13g2_buf_1
xin_a1 a1_buf a1 vddd vss sg13g2_buf_1
xin_a2 a2_buf a2 vddd vss sg13g2_buf_1
xin_a3 a3_buf a3 vddd vss sg13g2_buf_1
xin_a4 a4_buf a4 vddd vss sg13g2_buf_1
xin_d0 d0_buf d0 vddd vss sg13g2_buf_1
xin_d1 d1_buf d1 vddd vss sg13g2_buf_1
xin_d2 d2_buf d2 vddd vss sg13g2_buf_1
xin_d3 d3_buf d3 vddd vss sg13g2_buf_1
xin_d4 d4_buf d4 vddd vss sg13g2_buf_1
xin_d5 d5_buf d5 vddd vss sg13g2_buf_1
xin_d6 d6_buf d6 vddd vss sg13g2_buf_1
xin_d7 d7_buf d7 vddd vss sg13g2_buf_1
xin_done done_buf done vddd vss sg13g2_buf_1

* logic
ain [clk_buf rst_n_buf ce_buf we_buf a0_buf a1_buf a2_buf a3_buf a4_buf d0_buf d1_buf d2_buf d3_buf d4_buf d5_buf d6_buf d7_buf done_buf]
+ [clk_dig rst_n_dig ce_dig we_dig a0_dig a1_dig a2_dig a3_dig a4_dig d0_dig d1_dig d2_dig d3_dig d4_dig d5_dig d6_dig d7_dig done_dig] sequencer_adc
acore [clk_dig rst_n_dig ce_dig we_dig a0_dig a1_dig a2_dig a3_dig a4_dig d0_dig d1_dig d2_dig d3_dig d4_dig d5_dig d6_dig d7_dig done_dig]
+ [a_q0_dig a_q1_dig a_q2_dig a_q3_dig a_q4_dig d_q0_dig d_q1_dig d_q2_dig d_q3_dig d_q4_dig d_q5_dig d_q6_dig d_q7_dig az_req_dig wl_req_dig rd_req_dig wr_req_dig lat_req_dig pre_req_dig] sequencer_core
aout [a_q0_dig a_q1_dig a_q2_dig a_q3_dig a_q4_dig d_q0_dig d_q1_dig d_q2_dig d_q3_dig d_q4_dig d_q5_dig d_q6_dig d_q7_dig az_req_dig wl_req_dig rd_req_dig wr_req_dig lat_req_dig pre_req_dig]
+ [a_q0_int a_q1_int a_q2_int a_q3_int a_q4_int d_q0_int d_q1_int d_q2_int d_q3_int d_q4_int d_q5_int d_q6_int d_q7_int az_req_int wl_req_int rd_req_int wr_req_int lat_req_int pre_req_int] sequencer_dac
.model sequencer_adc adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=1p fall_delay=1p
* The routed sequencer reaches its outputs up to 0.91 ns after a clock edge at the slow corner
* with the 5% derate, so the cosim delays every output by 1.0 ns, the figure its flow is held to.
.model sequencer_core d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"] delay=1.0n
.model sequencer_dac dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=50p t_fall=50p

* output buffers
* buf_4 where a pin sees 12 to 15 fF (address into both predecoders, az_req, wl_req and
* lat_req into the phase driver's wide gates), buf_2 elsewhere
xout_a_q0 a_q0 a_q0_int vddd vss sg13g2_buf_2
xout_a_q1 a_q1 a_q1_int vddd vss sg13g2_buf_4
xout_a_q2 a_q2 a_q2_int vddd vss sg13g2_buf_4
xout_a_q3 a_q3 a_q3_int vddd vss sg13g2_buf_4
xout_a_q4 a_q4 a_q4_int vddd vss sg13g2_buf_4
xout_d_q0 d_q0 d_q0_int vddd vss sg13g2_buf_2
xout_d_q1 d_q1 d_q1_int vddd vss sg13g2_buf_2
xout_d_q2 d_q2 d_q2_int vddd vss sg13g2_buf_2
xout_d_q3 d_q3 d_q3_int vddd vss sg13g2_buf_2
xout_d_q4 d_q4 d_q4_int vddd vss sg13g2_buf_2
xout_d_q5 d_q5 d_q5_int vddd vss sg13g2_buf_2
xout_d_q6 d_q6 d_q6_int vddd vss sg13g2_buf_2
xout_d_q7 d_q7 d_q7_int vddd vss sg13g2_buf_2
xout_az_req az_req az_req_int vddd vss sg13g2_buf_4
xout_wl_req wl_req wl_req_int vddd vss sg13g2_buf_4
xout_rd_req rd_req rd_req_int vddd vss sg13g2_buf_2
xout_wr_req wr_req wr_req_int vddd vss sg13g2_buf_2
xout_lat_req lat_req lat_req_int vddd vss sg13g2_buf_4
xout_pre_req pre_req pre_req_int vddd vss sg13g2_buf_2
.ends sequencer
