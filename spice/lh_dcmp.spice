* leeharv synchronous diode comparator
.subckt lh_dcmp NODE VBATP VBAT VSS G_D G_LS HOLD DONE ON

* wake loop, fed from NODE
* Pa is 8x weaker than the diode Pb and the mirror returns 1/8, so the loop regenerates once NODE
* is about 0.15 V above VBATP and draws a few uA at 0.7 V. Below VBATP it carries leakage only.
* Pa is kept small so that the fast rise of NODE does not couple wg up and stall the start.
XPA wn wg NODE VBATP sky130_fd_pr__pfet_g5v0d10v5 W=0.6 L=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XPB wg wg VBATP VBATP sky130_fd_pr__pfet_g5v0d10v5 W=10 L=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XNA wn wn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNB wg wn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNC act_n wn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* The falling edge of G_LS, which starts every delivery on this node, kicks wg down by about 1 V,
* so that Pa conducts well before the body diode has lifted NODE. Without it the loop starts
* from leakage and needs microseconds.
XCK G_LS wg sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* loop killed once the event is latched
XPK wg act_n VBATP VBATP sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* activity latch, set by the wake loop against a weak keeper
XIHn hold_n HOLD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIHp hold_n HOLD VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPR act_n hold_n VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPKE1 act_n act ke VBAT sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPKE2 ke act VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNKE act_n act VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGACTn1 act act_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGACTn2 act HOLD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGACTp1 GACT_1 act_n VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGACTp2 act HOLD GACT_1 VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* bias enable, from the wake until DONE
XGENn1 en act_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGENn2 en ended VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGENp1 GEN_1 act_n VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGENp2 en ended GEN_1 VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIENn en_n en VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIENp en_n en VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reference, about 1 uA at 2.7 V and 2 uA at 4.5 V
XPEN rtop en_n VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRREF rtop nref VSS sky130_fd_pr__res_xhigh_po w=0.35 l=260
XNREF1 nref nref VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNREF2 nref nref VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNREF3 nref nref VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNREF4 nref nref VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNREF5 nref nref VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNREF6 nref nref VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNROFF nref en_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN4_1 pref nref VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN4_2 pref nref VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN4_3 pref nref VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN4_4 pref nref VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP4 pref pref VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPROFF pref en VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Both mirror gates get a charge kick at enable. The resistor alone would need microseconds to
* charge the 1 pF on nref, and any overshoot drains quickly through the diodes.
XKN en nref sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XKP en_n pref sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* common-gate input pair, 400 um2 a side, wide enough to stay in weak inversion
* Both wells are on VBATP, so the pair is symmetric at the trip point and M1 sees NODE with
* the full source gain. M1's source junction joins the body diode while NODE is above VBATP.
XM1_1 ca gc NODE VBATP sky130_fd_pr__pfet_g5v0d10v5 W=20 L=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM1_2 ca gc NODE VBATP sky130_fd_pr__pfet_g5v0d10v5 W=20 L=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM1_3 ca gc NODE VBATP sky130_fd_pr__pfet_g5v0d10v5 W=20 L=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM1_4 ca gc NODE VBATP sky130_fd_pr__pfet_g5v0d10v5 W=20 L=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM2_1 gc gc VBATP VBATP sky130_fd_pr__pfet_g5v0d10v5 W=20 L=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM2_2 gc gc VBATP VBATP sky130_fd_pr__pfet_g5v0d10v5 W=20 L=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM2_3 gc gc VBATP VBATP sky130_fd_pr__pfet_g5v0d10v5 W=20 L=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM2_4 gc gc VBATP VBATP sky130_fd_pr__pfet_g5v0d10v5 W=20 L=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
* matched sinks, equal to the reference
XN1_1 ca nref VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN1_2 ca nref VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN1_3 ca nref VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN1_4 ca nref VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN1_5 ca nref VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN1_6 ca nref VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN2_1 gc nref VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN2_2 gc nref VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN2_3 gc nref VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN2_4 gc nref VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN2_5 gc nref VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN2_6 gc nref VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* gate pull-down at the start, so that gc settles from below before the blanking ends
XNBO gc boost VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* current gain stage
* The clamp is weak so that M1 draws at most about 40 uA from NODE while gc is boosted.
* The excess of M1 over its sink is mirrored 4x against I3, 0.83 of the sink current, so M1
* must carry 21 % more than M2. That is the built-in offset, about 5 mV.
XNCL ca ca VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN3_1 cb ca VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN3_2 cb ca VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN3_3 cb ca VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN3_4 cb ca VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP3_1 cb pref VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP3_2 cb pref VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP3_3 cb pref VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP3_4 cb pref VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP3_5 cb pref VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPCBOFF cb en VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* low threshold, so cb needs to rise only about 0.9 V
XICMPn cmp_raw cb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XICMPp cmp_raw cb VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XICMPNn cmp_n cmp_raw VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XICMPNp cmp_n cmp_raw VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XICMPBn cmp cmp_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XICMPBp cmp cmp_n VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* blanking timer
XPT tc pref VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCT tc VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XNTR tc en_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIT1n t1_n tc VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIT1p t1_n tc VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIT1Bn t1 t1_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIT1Bp t1 t1_n VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGBOn1 boost en_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGBOn2 boost t1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGBOp1 GBO_1 en_n VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGBOp2 boost t1 GBO_1 VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIBLn blk_n tc VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIBLp blk_n tc VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* off latch
XGSOFFn1 s_off en_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGSOFFn2 s_off blk_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGSOFFn3 s_off cmp VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGSOFFp1 GSOFF_1 en_n VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGSOFFp2 GSOFF_2 blk_n GSOFF_1 VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGSOFFp3 s_off cmp GSOFF_2 VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGOFFn1 off HOLD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGOFFn2 off off_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGOFFp1 GOFF_1 HOLD VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGOFFp2 off off_n GOFF_1 VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGOFFNn1 off_n s_off VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGOFFNn2 off_n off VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGOFFNp1 GOFFN_1 s_off VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGOFFNp2 off_n off GOFFN_1 VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* node back above VBATP after the off decision
* The off state is delayed by about 20 ns before CMP is read again, to let the turn-off
* transient pass. Read at once, a glitch of CMP set DONE at the off decision itself.
XIOSn off_slow off VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIOSp off_slow off VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCOS off_slow VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XIOL1n off_late off_slow VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIOL1p off_late off_slow VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIOL2n off_late_n off_late VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIOL2p off_late_n off_late VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGSARMn1 s_arm off_late_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGSARMn2 s_arm cmp_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGSARMp1 GSARM_1 off_late_n VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGSARMp2 s_arm cmp_n GSARM_1 VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGARMn1 arm HOLD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGARMn2 arm arm_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGARMp1 GARM_1 HOLD VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGARMp2 arm arm_n GARM_1 VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGARMNn1 arm_n s_arm VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGARMNn2 arm_n arm VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGARMNp1 GARMN_1 s_arm VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGARMNp2 arm_n arm GARMN_1 VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* done latch
XGSDONEn1 s_done arm_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGSDONEn2 s_done cmp VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGSDONEp1 GSDONE_1 arm_n VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGSDONEp2 s_done cmp GSDONE_1 VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGDONEn1 ended HOLD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGDONEn2 ended ended_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGDONEp1 GDONE_1 HOLD VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGDONEp2 ended ended_n GDONE_1 VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGDONENn1 ended_n s_done VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGDONENn2 ended_n ended VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGDONENp1 GDONEN_1 s_done VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGDONENp2 ended_n ended GDONEN_1 VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIDO1n do_n ended VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIDO1p do_n ended VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIDO2n DONE do_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIDO2p DONE do_n VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* switch on, interlocked with the low-side gate
XGONn1 ON en_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGONn2 ON off VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGONn3 ON G_LS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGONp1 GON_1 en_n VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XGONp2 GON_2 off GON_1 VBAT sky130_fd_pr__pfet_g5v0d10v5 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XGONp3 ON G_LS GON_2 VBAT sky130_fd_pr__pfet_g5v0d10v5 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* gate driver for about 1 pF
XIDR1n dr1 ON VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIDR1p dr1 ON VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIDR2n dr2 dr1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=6 L=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XIDR2p dr2 dr1 VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=12 L=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XIDR3n G_D dr2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XIDR3p G_D dr2 VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=40 L=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
.ends
