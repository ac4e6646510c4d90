* lh_drv: low-side gate drive of S1 and SN, hand-over and END
.subckt lh_drv S1_HOLD SN_HOLD OS WIN DONE_N DONE_I ON_N ON_I IBP G_S1 G_SN END VBAT VSS

* gate sense for the hand-over
* The released switch opens only once the other gate has crossed mid-rail, so
* the pin that just delivered is grounded 30 to 50 ns before the other floats.
XMSENSE1Ap gs1_low G_S1 VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSENSE1An gs1_low G_S1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* weak pull-up and gate load set the 30 to 50 ns hand-over gap
XMSENSE1Bp gs1_high gs1_low VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSENSE1C VSS gs1_high VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMSENSE1Bn gs1_high gs1_low VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSENSENAp gsn_low G_SN VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSENSENAn gsn_low G_SN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSENSENBp gsn_high gsn_low VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSENSENC VSS gsn_high VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMSENSENBn gsn_high gsn_low VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* event ended on LX or on PZT (DONE or WIN)
XMDWNpa dwn_x DONE_N VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDWNpb lx_end_n WIN dwn_x VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDWNna lx_end_n DONE_N VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDWNnb lx_end_n WIN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDWp lx_end lx_end_n VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDWn lx_end lx_end_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIWNpa iwn_x DONE_I VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMIWNpb pzt_end_n WIN iwn_x VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMIWNna pzt_end_n DONE_I VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIWNnb pzt_end_n WIN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIWp pzt_end pzt_end_n VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIWn pzt_end pzt_end_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* hold kept until the other switch is on
XMREL1pa keep_s1 lx_end VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMREL1pb keep_s1 gsn_high VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMREL1na keep_s1 lx_end rel1_x VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMREL1nb rel1_x gsn_high VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRELNpa keep_sn pzt_end VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRELNpb keep_sn gs1_high VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRELNna keep_sn pzt_end reln_x VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRELNnb reln_x gs1_high VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* switch wanted: held, restart hold, OS, own diode done, or WIN in the other half
XMWANT1n1 want_s1_n S1_HOLD want1_a VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMWANT1n2 want1_a keep_s1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMWANT1n3 want_s1_n WIN want1_b VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMWANT1n4 want1_b SN_HOLD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMWANT1n5 want_s1_n OS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMWANT1n6 want_s1_n DONE_I VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMWANT1n7 want_s1_n restart_hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMWANT1p0 want1_h restart_hold VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=6 L=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMWANT1p1 want1_c S1_HOLD want1_h VBAT sky130_fd_pr__pfet_g5v0d10v5 W=6 L=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMWANT1p2 want1_c keep_s1 want1_h VBAT sky130_fd_pr__pfet_g5v0d10v5 W=6 L=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMWANT1p3 want1_d WIN want1_c VBAT sky130_fd_pr__pfet_g5v0d10v5 W=6 L=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMWANT1p4 want1_d SN_HOLD want1_c VBAT sky130_fd_pr__pfet_g5v0d10v5 W=6 L=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMWANT1p5 want1_e OS want1_d VBAT sky130_fd_pr__pfet_g5v0d10v5 W=6 L=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMWANT1p6 want_s1_n DONE_I want1_e VBAT sky130_fd_pr__pfet_g5v0d10v5 W=6 L=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMWANTNn1 want_sn_n SN_HOLD wantn_a VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMWANTNn2 wantn_a keep_sn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMWANTNn3 want_sn_n WIN wantn_b VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMWANTNn4 wantn_b S1_HOLD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMWANTNn5 want_sn_n OS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMWANTNn6 want_sn_n DONE_N VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMWANTNn7 want_sn_n restart_hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMWANTNp0 wantn_h restart_hold VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=6 L=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMWANTNp1 wantn_c SN_HOLD wantn_h VBAT sky130_fd_pr__pfet_g5v0d10v5 W=6 L=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMWANTNp2 wantn_c keep_sn wantn_h VBAT sky130_fd_pr__pfet_g5v0d10v5 W=6 L=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMWANTNp3 wantn_d WIN wantn_c VBAT sky130_fd_pr__pfet_g5v0d10v5 W=6 L=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMWANTNp4 wantn_d S1_HOLD wantn_c VBAT sky130_fd_pr__pfet_g5v0d10v5 W=6 L=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMWANTNp5 wantn_e OS wantn_d VBAT sky130_fd_pr__pfet_g5v0d10v5 W=6 L=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMWANTNp6 want_sn_n DONE_N wantn_e VBAT sky130_fd_pr__pfet_g5v0d10v5 W=6 L=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* interlock with the diode on the same node
XMEN1pa en1_x want_s1_n VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMEN1pb en_s1 ON_I en1_x VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMEN1na en_s1 want_s1_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMEN1nb en_s1 ON_I VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMENNpa enn_x want_sn_n VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMENNpb en_sn ON_N enn_x VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMENNna en_sn want_sn_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMENNnb en_sn ON_N VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* S1 gate buffer, taper of 3 into the 2 pF gate of S1
XMB1Ap s1_a en_s1 VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB1An s1_a en_s1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB1Bp s1_b s1_a VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=6 L=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMB1Bn s1_b s1_a VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMB1Cp s1_c s1_b VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMB1Cn s1_c s1_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMB1Dp G_S1 s1_c VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=60 L=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58
* strong pull-down only once the timer has run
XMB1Dn G_S1 s1_c g_s1_pd VSS sky130_fd_pr__nfet_g5v0d10v5 W=30 L=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMB1De g_s1_pd g_s1_fast VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=30 L=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
* Released slowly until the timer below has run. A small diode-connected copy of the switch
* first pulls the gate down to about 0.9 V, where the switch is still some tens of ohms and can
* carry the current left in L_H, so the start of the slow part follows the switch's threshold.
* The sink, 60 reference units or about 200 nA, then ramps the gate at about 90 mV/us, a decade
* of switch conductance every 1.2 to 1.6 us, and the switch is at 1 Mohm 6 to 7 us after the clamp.
XMR1s G_S1 s1_c g_s1_rep VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR1d g_s1_rep g_s1_rep VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS1s G_S1 g_s1_slow g_s1_sink VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS1k g_s1_sink ramp_ref VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=60 L=2 ad=17.4 as=17.4 pd=120.58 ps=120.58
XMS1np g_s1_slow_x s1_b VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS1pp g_s1_slow g_s1_fast g_s1_slow_x VBAT sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS1na g_s1_slow s1_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS1nb g_s1_slow g_s1_fast VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* hold-low timer, about 100 us from one bias unit into 50 fF
* The strong pull-down waits for it, so every fall of the HOLD, and the end of a restart
* hold, takes the slow path above.
XMT1Hpa s1_timer_x S1_HOLD VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT1Hpb s1_timer_go restart_late s1_timer_x VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT1Hna s1_timer_go S1_HOLD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMT1Hnb s1_timer_go restart_late VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMT1Hip s1_timer_hold s1_timer_go VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT1Hin s1_timer_hold s1_timer_go VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* switches on the battery side, so no node charged to VBAT meets the timer node at its start
XMT1s g_s1_ti s1_timer_hold VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT1i g_s1_late IBP g_s1_ti VBAT sky130_fd_pr__pfet_g5v0d10v5 W=2 L=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT1n g_s1_late s1_timer_hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT1c g_s1_late VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* snaps the node to the battery once the inverter has turned
XMT1g g_s1_snap s1_timer_hold VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT1f g_s1_late g_s1_late_n g_s1_snap VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT1ap g_s1_late_n g_s1_late VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMT1an g_s1_late_n g_s1_late VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMT1bp g_s1_fast g_s1_late_n VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT1bn g_s1_fast g_s1_late_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SN gate buffer
XMBNAp sn_a en_sn VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBNAn sn_a en_sn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBNBp sn_b sn_a VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=6 L=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMBNBn sn_b sn_a VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMBNCp sn_c sn_b VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMBNCn sn_c sn_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMBNDp G_SN sn_c VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=60 L=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58
* strong pull-down only once the timer has run
XMBNDn G_SN sn_c g_sn_pd VSS sky130_fd_pr__nfet_g5v0d10v5 W=30 L=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMBNDe g_sn_pd g_sn_fast VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=30 L=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
* Released slowly until the timer below has run. A small diode-connected copy of the switch
* first pulls the gate down to about 0.9 V, where the switch is still some tens of ohms and can
* carry the current left in L_H, so the start of the slow part follows the switch's threshold.
* The sink, 60 reference units or about 200 nA, then ramps the gate at about 90 mV/us, a decade
* of switch conductance every 1.2 to 1.6 us, and the switch is at 1 Mohm 6 to 7 us after the clamp.
XMRNs G_SN sn_c g_sn_rep VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRNd g_sn_rep g_sn_rep VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSNs G_SN g_sn_slow g_sn_sink VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSNk g_sn_sink ramp_ref VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=60 L=2 ad=17.4 as=17.4 pd=120.58 ps=120.58
XMSNnp g_sn_slow_x sn_b VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSNpp g_sn_slow g_sn_fast g_sn_slow_x VBAT sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSNna g_sn_slow sn_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSNnb g_sn_slow g_sn_fast VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* hold-low timer, about 100 us from one bias unit into 50 fF
* The strong pull-down waits for it, so every fall of the HOLD, and the end of a restart
* hold, takes the slow path above.
XMTNHpa sn_timer_x SN_HOLD VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTNHpb sn_timer_go restart_late sn_timer_x VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTNHna sn_timer_go SN_HOLD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMTNHnb sn_timer_go restart_late VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMTNHip sn_timer_hold sn_timer_go VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTNHin sn_timer_hold sn_timer_go VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* switches on the battery side, so no node charged to VBAT meets the timer node at its start
XMTNs g_sn_ti sn_timer_hold VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTNi g_sn_late IBP g_sn_ti VBAT sky130_fd_pr__pfet_g5v0d10v5 W=2 L=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTNn g_sn_late sn_timer_hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTNc g_sn_late VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* snaps the node to the battery once the inverter has turned
XMTNg g_sn_snap sn_timer_hold VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTNf g_sn_late g_sn_late_n g_sn_snap VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTNap g_sn_late_n g_sn_late VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMTNan g_sn_late_n g_sn_late VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMTNbp g_sn_fast g_sn_late_n VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTNbn g_sn_fast g_sn_late_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ramp reference, four bias units, sampled
* It runs only from OS into the release, during a slow release or the restart hold, and holds its voltage on the MIM
* and the sinks' gates in between, so it draws nothing between events. The switches sit at the
* mirror's drain and the diode's source, so neither IBP nor the held node is kicked much when
* they turn. The diode's switch is long, as its leakage alone sets the droop between events.
* The MIM keeps a sink's drain step from kicking it by more than about 20 %.

* OS stretched by 30 to 50 us: the node is charged during OS and two bias units discharge
* 25 fF. It drives the reference's switches directly, which need no clean edge, so the
* reference stays on from OS through the delivery into the release and does not switch as
* the release starts.
XMLop os_n OS VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLon os_n OS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMLqp os_late os_n VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLqn os_late ramp_ref VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMLqc os_late VSS sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
* cleared in reset, before the reference has ever run
XMLqr os_late hold_clear VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* reference enable for the slow releases and the restart hold
XMLpb ref_b g_s1_slow VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLpc ref_c g_sn_slow ref_b VBAT sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLpd ref_on_n hold_run ref_c VBAT sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLnb ref_on_n g_s1_slow VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMLnc ref_on_n g_sn_slow VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMLnd ref_on_n hold_run VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMLip ref_on ref_on_n VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLin ref_on ref_on_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* mirror, switches and diode
XMLma ref_top IBP VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLmb ref_top IBP VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLs ramp_ref ref_on_n ref_top VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLso ramp_ref os_late ref_top VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMLda ramp_ref ramp_ref ref_foot VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMLdb ramp_ref ramp_ref ref_foot VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMLz ref_foot ref_on VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMLzo ref_foot os_late VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMLc ramp_ref VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* restart hold
* Both switches stay on for 2 to 4 ms after the HOLDs, both high in reset, test or loss of
* bias, part again. A bias unit charges a gate capacitor up to the drop of 24 units across a
* resistor of the bias's own poly. That drop follows IBP with the battery, the temperature and
* the corner, so the length is set by the resistor and the gate oxide alone. Nothing here draws
* current outside the hold.
XMHBpa held_n S1_HOLD VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHBpb held_n SN_HOLD VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHBna held_n S1_HOLD held_x VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHBnb held_x SN_HOLD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* both HOLDs must stay high for a few hundred ns, so the overlap of a POL change does not count
XMHFpa held_slow held_n held_f VBAT sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMHFpb held_f held_n VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMHFn held_slow held_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHFc held_slow VSS sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XMHGp hold_clear_n held_slow VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHGn hold_clear_n held_slow VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMHCp hold_clear hold_clear_n VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHCn hold_clear hold_clear_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* hold output
XMHOp restart_hold hold_done VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMHOn restart_hold hold_done VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* The release timers start 40 to 60 us after the hold ends, when the switch is well into its
* slow release. Started in the same instant as the hold output and the gates, a timer was seen
* to snap high within one long simulator step of a whole-chip run, which released the switch
* at once. Two reference units empty 50 fF.
XMHOdp restart_slow hold_done VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHOdn restart_slow hold_done restart_slow_x VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMHOdm restart_slow_x ramp_ref VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMHOdc restart_slow VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XMHOep restart_late_n restart_slow VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMHOen restart_late_n restart_slow VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMHOfp restart_late restart_late_n VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHOfn restart_late restart_late_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ramp runs while neither cleared nor done
XMHRpa hold_r_x hold_clear VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMHRpb hold_run hold_done hold_r_x VBAT sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMHRna hold_run hold_clear VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHRnb hold_run hold_done VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHSp hold_stop hold_run VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMHSn hold_stop hold_run VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ramp, one bias unit into 1.8 pF of PMOS gate (740 um2)
* The capacitor is a PMOS gate rather than a MIM, because the oxide does not move with the
* kit's corners while the MIM spreads by 11 %. Its channel stays inverted, as the ramp ends
* more than 1.5 V below the battery. The ramp is reset only by the clear.
XMHAm hold_a_m IBP VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=2 L=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMHAs hold_ramp hold_stop hold_a_m VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHAc VBAT hold_ramp VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=37 L=20 ad=10.73 as=10.73 pd=74.58 ps=74.58
XMHAz hold_ramp hold_clear VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=2 ad=0.122 as=0.122 pd=1.42 ps=1.42

* threshold, about 24 bias units into 51 Mohm (6900 um of the bias's poly), about 1 V
* The sources are half as long as a unit, so they load IBP with a quarter of the gate, and
* at L = 5 they still follow a unit within 5 % over the corners and the battery. The switch
* is on the battery side, so no drain swings from the battery and kicks IBP.
XMHLs hold_l_s hold_stop VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMHL1 hold_lim IBP hold_l_s VBAT sky130_fd_pr__pfet_g5v0d10v5 W=2 L=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMHL2 hold_lim IBP hold_l_s VBAT sky130_fd_pr__pfet_g5v0d10v5 W=2 L=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMHL3 hold_lim IBP hold_l_s VBAT sky130_fd_pr__pfet_g5v0d10v5 W=2 L=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMHL4 hold_lim IBP hold_l_s VBAT sky130_fd_pr__pfet_g5v0d10v5 W=2 L=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMHL5 hold_lim IBP hold_l_s VBAT sky130_fd_pr__pfet_g5v0d10v5 W=2 L=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMHL6 hold_lim IBP hold_l_s VBAT sky130_fd_pr__pfet_g5v0d10v5 W=2 L=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMHL7 hold_lim IBP hold_l_s VBAT sky130_fd_pr__pfet_g5v0d10v5 W=2 L=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMHL8 hold_lim IBP hold_l_s VBAT sky130_fd_pr__pfet_g5v0d10v5 W=2 L=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMHL9 hold_lim IBP hold_l_s VBAT sky130_fd_pr__pfet_g5v0d10v5 W=2 L=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMHL10 hold_lim IBP hold_l_s VBAT sky130_fd_pr__pfet_g5v0d10v5 W=2 L=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMHL11 hold_lim IBP hold_l_s VBAT sky130_fd_pr__pfet_g5v0d10v5 W=2 L=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMHL12 hold_lim IBP hold_l_s VBAT sky130_fd_pr__pfet_g5v0d10v5 W=2 L=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* The clamp holds the node at VSS between holds, and its drain junction keeps the operating
* point off a false solution at -91 V. The resistor is one instance rather than a chain, because
* the poly's voltage coefficient turns its resistance negative at some kV, and an inner node of
* a chain was seen to settle there once the hold ended and no current flowed.
XMHLz hold_lim hold_stop VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRH hold_lim VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=6900

* comparator, PMOS pair on two bias units, 4/4 um against offset
* hold_hit rises once the ramp passes the threshold by about 20 mV. The mirror's 2:1 keeps
* hold_hit low while both inputs still sit at VSS as the hold starts.
XMHKm hold_k_m IBP VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=2 L=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMHKs hold_tail hold_stop hold_k_m VBAT sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMHKa hold_k_d hold_ramp hold_tail VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMHKb hold_hit hold_lim hold_tail VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMHKd hold_k_d hold_k_d VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMHKn hold_hit hold_k_d VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMHKz hold_hit hold_stop VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=2 ad=0.122 as=0.122 pd=1.42 ps=1.42

* latch, set by the comparator and cleared with the HOLDs
* The keeper is long, so the set NMOS wins from the lowest high level of hold_hit, about 1.5 V.
* The clear's PMOS overrides the trip's hold on the sense node.
XMHDr hold_sense hold_clear_n VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMHDn hold_sense hold_hit VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMHDk hold_sense hold_trip VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHTp hold_trip hold_sense VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMHTn hold_trip hold_sense VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMHTf hold_sense hold_trip VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMHUp hold_set_n hold_trip VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHUn hold_set_n hold_trip VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMHVp hold_done hold_set_n VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHVn hold_done hold_set_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* END = DONE_N | DONE_I | WIN | restart_hold
* END stays high through reset and the restart hold, so lh_seq keeps FIRE and ARMED cleared and
* no event can fire while both switches are held. It rose with FIRE clear, so POL and RESTART
* do not move.
XMENDPD end_x0 restart_hold VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMENDND end_n restart_hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMENDPA end_x1 DONE_N end_x0 VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMENDPB end_x2 DONE_I end_x1 VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMENDPC end_n WIN end_x2 VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMENDNA end_n DONE_N VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMENDNB end_n DONE_I VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMENDNC end_n WIN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMENDOp END end_n VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMENDOn END end_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gate wiring to lh_power, about 300 um each
C_wire_s1 G_S1 VSS 30f
C_wire_sn G_SN VSS 30f
.ends
