.subckt passive_guard clk cen we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 ret rst_n trim_start code_in0 code_in1 code_in2 code_in3 code_in4 code_load code_out0 code_out1 code_out2 code_out3 code_out4 trim_done trim_fail vref vdd vss

* production trim, synthesised to sky130_fd_sc_hd; it owns the core's access
* pins in test mode and holds the word-line code
xtrim clk rst_n trim_start code_in0 code_in1 code_in2 code_in3 code_in4 code_load cen we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 core_cen core_we core_a0 core_a1 core_a2 core_a3 core_d0 core_d1 core_d2 core_d3 core_d4 core_d5 core_d6 core_d7 core_d8 core_d9 core_d10 core_d11 core_d12 core_d13 core_d14 core_d15 test_weak code0 code1 code2 code3 code4 code_out0 code_out1 code_out2 code_out3 code_out4 trim_done trim_fail vdd vss trim

xcore clk core_cen core_we core_a0 core_a1 core_a2 core_a3 core_d0 core_d1 core_d2 core_d3 core_d4 core_d5 core_d6 core_d7 core_d8 core_d9 core_d10 core_d11 core_d12 core_d13 core_d14 core_d15 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 ret code0 code1 code2 code3 code4 test_weak vref vwl vdd vss passive_guard_core
.ends passive_guard
