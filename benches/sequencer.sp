* ==============================================================================
* sequencer.sp   sequencer in d_cosim with kit buffers on d0 to d4
* ==============================================================================
* The including deck supplies vlogic at {vdd} and drives seq_rst_n and
* seq_code0 to seq_code4 from PWL sources at the same level. Only the kit
* buffers touch the control pins d0 to d4.

* ------------------------------------------------------------------------------
* Clock, 20 MHz
* ------------------------------------------------------------------------------
Vseq_clk  seq_clk  0  pulse(0 {vdd} 0 0.5n 0.5n 24.5n 50n)

* ------------------------------------------------------------------------------
* Sequencer RTL
* ------------------------------------------------------------------------------
* d_cosim maps the first node of each list to the most significant bit of
* the vector, so both lists are written MSB first.
Aseq_in   [seq_code4 seq_code3 seq_code2 seq_code1 seq_code0 seq_rst_n seq_clk]
+         [seq_in6 seq_in5 seq_in4 seq_in3 seq_in2 seq_in1 seq_in0]  seq_adc
Aseq      [seq_in6 seq_in5 seq_in4 seq_in3 seq_in2 seq_in1 seq_in0]
+         [seq_out5 seq_out4 seq_out3 seq_out2 seq_out1 seq_out0]   seq_rtl
Aseq_out  [seq_out5 seq_out4 seq_out3 seq_out2 seq_out1 seq_out0]
+         [seq_busy seq_q4 seq_q3 seq_q2 seq_q1 seq_q0]             seq_dac

* Bridge and flop delays are set here because XSPICE defaults to 1 ns.
.model seq_adc adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=50p fall_delay=50p
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/spanstep_seq.vvp"] delay=300p
.model seq_dac dac_bridge out_low=0 out_high={vdd} t_rise=150p t_fall=150p

* ------------------------------------------------------------------------------
* Kit buffers on the control pins
* ------------------------------------------------------------------------------
Xseq_buf0  seq_q0  0 0 vlogic vlogic  d0  sky130_fd_sc_hd__buf_4
Xseq_buf1  seq_q1  0 0 vlogic vlogic  d1  sky130_fd_sc_hd__buf_4
Xseq_buf2  seq_q2  0 0 vlogic vlogic  d2  sky130_fd_sc_hd__buf_4
Xseq_buf3  seq_q3  0 0 vlogic vlogic  d3  sky130_fd_sc_hd__buf_4
Xseq_buf4  seq_q4  0 0 vlogic vlogic  d4  sky130_fd_sc_hd__buf_4
