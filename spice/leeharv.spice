* leeharv top level
.subckt leeharv PZT LX VBATP VBAT VDD VSS RESET_N TRIM0 TRIM1 TRIM2 TRIM3 TEST_FIRE TEST_OUT

* power stage and synchronous diodes
Xpower PZT LX VBATP VSS g_s1 g_sn g_dn g_di lh_power
Xdiode_n LX VBATP VBAT VSS g_dn g_sn sn_hold_h fire_h done_n on_n lh_dcmp
Xdiode_i PZT VBATP VBAT VSS g_di g_s1 s1_hold_h fire_h done_i on_i lh_dcmp
Xdrive s1_hold_h sn_hold_h os win done_n done_i on_n on_i ibp g_s1 g_sn end_h VBAT VSS lh_drv

* controller on the battery
Xpeak PZT LX s1_hold_h armed_h restart_h ibp pk_h VBAT VSS lh_peak
Xbias ibp bias_ok_h VBAT VSS lh_bias
Xoneshot fire_h trim0_h trim1_h trim2_h trim3_h os win VBAT VSS lh_oneshot

* sequencer on the 1.8 V rail
Xsequencer pk end bias_ok RESET_N TEST_FIRE s1_hold sn_hold fire armed restart VDD VSS lh_seq

* down shifters
Xdown_pk pk_h pk VDD VSS lh_lsdn
Xdown_end end_h end VDD VSS lh_lsdn
Xdown_bias bias_ok_h bias_ok VDD VSS lh_lsdn
Xdown_os os TEST_OUT VDD VSS lh_lsdn

* up shifters
* The holds enter inverted and leave on OUTB, which rests high without VDD,
* so both switches ground their pins when the 1.8 V rail is missing.
Xinv_s1 s1_hold VSS VSS VDD VDD s1_release sky130_fd_sc_hd__inv_1
Xinv_sn sn_hold VSS VSS VDD VDD sn_release sky130_fd_sc_hd__inv_1
Xup_s1 s1_release s1_release_h s1_hold_h VDD VBAT VSS lh_lsup
Xup_sn sn_release sn_release_h sn_hold_h VDD VBAT VSS lh_lsup
Xup_fire fire fire_h fire_b VDD VBAT VSS lh_lsup
Xup_armed armed armed_h armed_b VDD VBAT VSS lh_lsup
Xup_restart restart restart_h restart_b VDD VBAT VSS lh_lsup
Xup_trim0 TRIM0 trim0_h trim0_b VDD VBAT VSS lh_lsup
Xup_trim1 TRIM1 trim1_h trim1_b VDD VBAT VSS lh_lsup
Xup_trim2 TRIM2 trim2_h trim2_b VDD VBAT VSS lh_lsup
Xup_trim3 TRIM3 trim3_h trim3_b VDD VBAT VSS lh_lsup

* wire loads, estimated from a 400 um by 300 um floorplan
Cwire_pk pk_h VSS 20f
Cwire_end end_h VSS 20f
Cwire_s1 s1_hold_h VSS 30f
Cwire_sn sn_hold_h VSS 30f
Cwire_fire fire_h VSS 20f
Cwire_os os VSS 30f
Cwire_win win VSS 20f
Cwire_done_n done_n VSS 20f
Cwire_done_i done_i VSS 20f
.ends
