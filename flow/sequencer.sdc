current_design sequencer

set clk_period 10.0
set clock_to_output 1.0

create_clock -name CLK -period $clk_period -waveform [list 0 [expr {$clk_period / 2}]] [get_ports clk]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# inputs, each behind a buf_1 of the macro
set bench_inputs [get_ports {ce we a[*] d[*]}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]

set_input_delay -clock CLK 6.0 $bench_inputs

# the replica detector raises done 1 to 3 ns after the rising edge, for the falling-edge register
set_input_delay -clock CLK -min 1.0 [get_ports done]
set_input_delay -clock CLK -max 3.0 [get_ports done]

# The bench releases rst_n 2 ns after a rising edge and 3 ns ahead of the falling edge that sets
# ready. It is timed as an input released 1 to 3 ns after the rising edge, so recovery and
# removal at both edges keep a bound.
set_input_delay -clock CLK -min 1.0 [get_ports rst_n]
set_input_delay -clock CLK -max 3.0 [get_ports rst_n]

# output loads, the larger of rise and fall capacitance at pin A in the slow Liberty (pF)
set buf_4_load 0.00362851
set buf_2_load 0.00250186
set buf_4_outputs [get_ports {a_q[1] a_q[2] a_q[3] a_q[4] az_req wl_req lat_req}]
set buf_2_outputs [get_ports {a_q[0] d_q[*] rd_req wr_req pre_req}]
set_load $buf_4_load $buf_4_outputs
set_load $buf_2_load $buf_2_outputs

# outputs
# Every output must settle within clock_to_output of the edge that launched it, the delay the
# macro simulation gives the sequencer. a_q and d_q leave rising-edge registers only. Each
# request is the exclusive or of a rising-edge and a falling-edge register, so it has a
# reference at each edge.
set requests [get_ports {az_req wl_req rd_req wr_req lat_req pre_req}]

set_output_delay -clock CLK -max [expr {$clk_period - $clock_to_output}] [all_outputs]
set_output_delay -clock CLK -min 0.0 [all_outputs]
set_output_delay -clock CLK -clock_fall -add_delay -max [expr {$clk_period - $clock_to_output}] $requests
set_output_delay -clock CLK -clock_fall -add_delay -min 0.0 $requests

# A request launched at one edge is judged against that edge's reference only. Without these
# two exceptions the timer would also hold a rising-edge launch to the falling reference half a
# period later, and the reverse, which the macro never samples.
set_false_path -setup -rise_from [get_clocks CLK] -through $requests -fall_to [get_clocks CLK]
set_false_path -setup -fall_from [get_clocks CLK] -through $requests -rise_to [get_clocks CLK]
