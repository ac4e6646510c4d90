* lh_seq in Icarus through d_cosim, with kit cells on both sides of the bridges
.subckt lh_seq pk end_event bias_ok reset_n test_fire s1_hold sn_hold fire armed restart VDD VSS

* The bridge cells stand in for the mapped netlist, so the harvest bench reads their rail
* current here and replaces it with the mapped netlist's own.
Vbridge VDD vdd_cells 0

* input buffers load the shifters as the mapped netlist does
Xin_pk pk VSS VSS vdd_cells vdd_cells pk_in sky130_fd_sc_hd__buf_1
Xin_end end_event VSS VSS vdd_cells vdd_cells end_in sky130_fd_sc_hd__buf_1
Xin_bias bias_ok VSS VSS vdd_cells vdd_cells bias_in sky130_fd_sc_hd__buf_1
Xin_reset reset_n VSS VSS vdd_cells vdd_cells reset_in sky130_fd_sc_hd__buf_1
Xin_test test_fire VSS VSS vdd_cells vdd_cells test_in sky130_fd_sc_hd__buf_1

Aread [pk_in end_in bias_in reset_in test_in] [d_pk d_end d_bias d_reset d_test] lh_seq_read
Alogic [d_pk d_end d_bias d_reset d_test] [d_s1 d_sn d_fire d_armed d_restart] lh_seq_vvp
Awrite [d_s1 d_sn d_fire d_armed d_restart] [o_s1 o_sn o_fire o_armed o_restart] lh_seq_write

* output cells give the shifters real kit edges
Xout_s1 o_s1 VSS VSS vdd_cells vdd_cells s1_hold sky130_fd_sc_hd__buf_2
Xout_sn o_sn VSS VSS vdd_cells vdd_cells sn_hold sky130_fd_sc_hd__buf_2
Xout_fire o_fire VSS VSS vdd_cells vdd_cells fire sky130_fd_sc_hd__buf_2
Xout_armed o_armed VSS VSS vdd_cells vdd_cells armed sky130_fd_sc_hd__buf_2
Xout_restart o_restart VSS VSS vdd_cells vdd_cells restart sky130_fd_sc_hd__buf_2

* One threshold and no band between, because a value inside the band reaches
* Icarus as x, and 0-x-1 is two rising edges to the flops.
.model lh_seq_read adc_bridge(in_low=0.9 in_high=0.9)
.model lh_seq_write dac_bridge(out_low=0 out_high={vaon_run} t_rise=0.2n t_fall=0.2n)
.ends
