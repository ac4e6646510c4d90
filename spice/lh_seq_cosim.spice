* lh_seq in Icarus through d_cosim, with kit cells on both sides of the bridges
.subckt lh_seq pk end_event bias_ok reset_n test_fire s1_hold sn_hold fire armed restart VDD VSS

* input buffers load the shifters as the mapped netlist does
Xin_pk pk VSS VSS VDD VDD pk_in sky130_fd_sc_hd__buf_1
Xin_end end_event VSS VSS VDD VDD end_in sky130_fd_sc_hd__buf_1
Xin_bias bias_ok VSS VSS VDD VDD bias_in sky130_fd_sc_hd__buf_1
Xin_reset reset_n VSS VSS VDD VDD reset_in sky130_fd_sc_hd__buf_1
Xin_test test_fire VSS VSS VDD VDD test_in sky130_fd_sc_hd__buf_1

Aread [pk_in end_in bias_in reset_in test_in] [d_pk d_end d_bias d_reset d_test] lh_seq_read
Alogic [d_pk d_end d_bias d_reset d_test] [d_s1 d_sn d_fire d_armed d_restart] lh_seq_vvp
Awrite [d_s1 d_sn d_fire d_armed d_restart] [o_s1 o_sn o_fire o_armed o_restart] lh_seq_write

* output cells give the shifters real kit edges
Xout_s1 o_s1 VSS VSS VDD VDD s1_hold sky130_fd_sc_hd__buf_2
Xout_sn o_sn VSS VSS VDD VDD sn_hold sky130_fd_sc_hd__buf_2
Xout_fire o_fire VSS VSS VDD VDD fire sky130_fd_sc_hd__buf_2
Xout_armed o_armed VSS VSS VDD VDD armed sky130_fd_sc_hd__buf_2
Xout_restart o_restart VSS VSS VDD VDD restart sky130_fd_sc_hd__buf_2

* One threshold and no band between, because a value inside the band reaches
* Icarus as x, and 0-x-1 is two rising edges to the flops.
.model lh_seq_read adc_bridge(in_low=0.9 in_high=0.9)
.model lh_seq_write dac_bridge(out_low=0 out_high={vaon_run} t_rise=0.2n t_fall=0.2n)
.ends
