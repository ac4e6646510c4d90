* leeharv synchronous diode comparator
.subckt lh_dcmp NODE VBATP VBAT VSS G_D G_LS HOLD FIRE DONE ON
* VBATP is left unconnected, so that the switch alone draws current through that pin.

* low-side gate, squared up
* G_LS has 20 ns edges, so one small inverter takes the slow edge and the gates below see a
* fast one, which keeps their crossbar current out of the event energy. Its NMOS stays small to
* limit that current, and the PMOS is wide because the fall of G_LS starts every delivery, and
* gl_n carries about 110 fF of wire in the drawn cell.
XIGLn gl_n G_LS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIGLp gl_n G_LS VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* gl runs to gates in all four rows, about 350 fF of wire in the drawn cell
XIGLBn gl gl_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIGLBp gl gl_n VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* event window, FIRE stretched
* Every latch is held cleared outside an event, because the node is free for a whole
* half-cycle. DONE must outlast FIRE until HOLD rises, up to 100 ns later, so the window
* closes about 1 us after FIRE falls. A held node is cleared by HOLD, so its window stays shut.
XIHOn hold_n HOLD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIHOp hold_n HOLD VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGEVn1 GEV_1 FIRE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGEVn2 event_n hold_n GEV_1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGEVp1 event_n FIRE VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGEVp2 event_n hold_n VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIEVn event event_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIEVp event event_n VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNID idle event VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 0.9 us at tt, 0.5 us at fast and 1.9 us at slow
XPID1 idle_1 event VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPID2 idle_2 event idle_1 VBAT sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPID3 idle_3 event idle_2 VBAT sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPID4 idle_4 event idle_3 VBAT sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPID5 idle_5 event idle_4 VBAT sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPID6 idle event idle_5 VBAT sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCID idle VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* The pull-up of idle_n is off once FIRE falls, so the slow ramp of idle draws no crossbar
* current. idle_n stays high on its own charge until idle passes the threshold and snaps up.
XIIDn idle_n idle VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIIDp1 IID_1 event_n VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIIDp2 idle_n idle IID_1 VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPIFB1 idfb event VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPIFB2 idle idle_n idfb VBAT sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* latch clear, outside the window or while HOLD is high
XGCLRn1 GCLR_1 idle_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGCLRn2 clr hold_n GCLR_1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGCLRp1 clr idle_n VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGCLRp2 clr hold_n VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wake window after the low-side switch opens
* The fall of G_LS starts every delivery on this node, and the window holds the bias on
* until the comparator has caught the rise of NODE. A rise of G_LS clears both delays at once
* and opens no window. The weak pull-up charges wd in about 0.5 us at tt, and the feedback
* pair snaps it to VBAT at the threshold, so the long-L inverter carries little crossbar current.
XPWD1 wd_1 gl VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPWD2 wd_2 gl wd_1 VBAT sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPWD3 wd_3 gl wd_2 VBAT sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPWD4 wd gl wd_3 VBAT sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNWD wd gl VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCWD wd VSS sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XIWD1n wd_n wd VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIWD1p wd_n wd VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPFB1 wfb gl VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPFB2 wd wd_n wfb VBAT sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIWD2n wd_late wd_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIWD2p wd_late wd_n VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGWINn1 window gl VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGWINn2 window wd_late VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGWINp1 GWIN_1 gl VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGWINp2 window wd_late GWIN_1 VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* boost of the pair's gate for the first 20 ns of the window
* The drawn wiring on bd is about as large as XCBD, so the pull-up is half the length it
* would be in the schematic alone.
XPBD bd gl VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNBD bd gl VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCBD bd VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XIBD1n bd_n bd VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIBD1p bd_n bd VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIBD2n bd_late bd_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIBD2p bd_late bd_n VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* boost carries about 160 fF of wire, much of it beside run, which moves the other way
XGBOn1 boost gl VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGBOn2 boost bd_late VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGBOp1 GBO_1 gl VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGBOp2 boost bd_late GBO_1 VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* bias enable: window, switch on, or off until DONE
* en and en_n drive the kick capacitors of the reference, so their edges are kept fast.
XGOFFNDn1 off_wait off_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGOFFNDn2 off_wait ended VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGOFFNDp1 GOFFND_1 off_n VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGOFFNDp2 off_wait ended GOFFND_1 VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGENn1 en_n window VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGENn2 en_n ON VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGENn3 en_n off_wait VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGENp1 GEN_1 window VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGENp2 GEN_2 ON GEN_1 VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGENp3 en_n off_wait GEN_2 VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIENn en en_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIENp en en_n VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* comparator released once the boost is over
XGRUNn1 run en_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGRUNn2 run boost VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGRUNp1 GRUN_1 en_n VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGRUNp2 run boost GRUN_1 VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIRUNn run_n run VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIRUNp run_n run VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reference, about 1.8 uA at 2.7 V and 3.6 uA at 4.5 V
* Sized for the drawn cell: its wiring slows the comparator, and the trip at slow and 2.25 mA/us
* needs half as much current again as the schematic alone.
XPEN rtop en_n VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRREF rtop nref VSS sky130_fd_pr__res_xhigh_po w=0.35 l=170
XNREF nref nref VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=12 L=8 nf=6 ad=3.48 as=3.48 pd=27.48 ps=27.48
XNROFF nref en_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN4 pref nref VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=8 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32
XP4 pref pref VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPROFF pref en VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Both mirror gates get a charge kick at enable. The resistor alone would need microseconds
* to charge the 1 pF on nref, and any overshoot drains quickly through the diodes.
* The kicks are sized for the drawn cell, whose wiring adds about a third to pref.
XKN en nref sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XKP en_n pref sky130_fd_pr__cap_mim_m3_1 w=9 l=9

* common-gate input pair, 400 um2 a side, in weak inversion
* M2's source and both wells are on VBAT, so no bias current is drawn from VBATP. The two
* pins meet at the battery, and the drop on VBATP is well under 1 mV at the trip current.
XM1_1 ca_m gc NODE VBAT sky130_fd_pr__pfet_g5v0d10v5 W=20 L=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM1_2 ca_m gc NODE VBAT sky130_fd_pr__pfet_g5v0d10v5 W=20 L=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM1_3 ca_m gc NODE VBAT sky130_fd_pr__pfet_g5v0d10v5 W=20 L=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM1_4 ca_m gc NODE VBAT sky130_fd_pr__pfet_g5v0d10v5 W=20 L=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM2_1 gc gc VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=20 L=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM2_2 gc gc VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=20 L=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM2_3 gc gc VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=20 L=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM2_4 gc gc VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=20 L=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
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
* gate pulled down during the boost, since the sinks alone would need microseconds
XNBO gc boost VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* M1 is cut off during the boost, and once the off decision is latched. NODE then rides
* 0.6 V above the battery on the body diode, and M1 would carry about 100 uA.
XGCUTn1 pass off VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGCUTn2 pass boost VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGCUTp1 GCUT_1 off VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGCUTp2 pass boost GCUT_1 VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNCUT ca pass ca_m VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* current gain stage
* The excess of M1 over its sink is mirrored 4x against I3, seven sixths of the sink current, so
* M1 must carry 29 % more than M2. That is the built-in offset, about 7 mV; the seventh unit pays
* for the slower decision of the drawn cell at slow.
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
XP3_6 cb pref VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP3_7 cb pref VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Both gain nodes are held at rest until the boost is over. The kicks at enable otherwise
* lift ca, and a false CMP would turn the switch on with NODE below the battery.
XNCA ca run_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPCBOFF cb run VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* low threshold, so cb needs to fall only to about 0.9 V
XICMPn cmp_raw cb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XICMPp cmp_raw cb VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* cmp_n crosses to the upper rows, about 110 fF of wire
XICMPNn cmp_n cmp_raw VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XICMPNp cmp_n cmp_raw VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XICMPBn cmp cmp_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XICMPBp cmp cmp_n VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* switch on, set by the comparator while the low-side switch is off
* Every latch node carries a small MIM capacitor. Without it, ngspice's gear method flipped
* an idle latch within one 0.4 ns step while the gate driver switched.
* The set input is cleared with the latch. Otherwise hit_n would follow the comparator while
* HIT is held, and ON, which reads hit_n, could turn the switch on outside an event.
XGSHITn1 s_hit cmp_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGSHITn2 s_hit gl VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGSHITn3 s_hit clr VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGSHITp1 GSHIT_1 cmp_n VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGSHITp2 GSHIT_2 gl GSHIT_1 VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGSHITp3 s_hit clr GSHIT_2 VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* HIT is also cleared while the low-side switch is on, so that every delivery starts afresh
* and a stale HIT can never turn the switch on as G_LS falls.
XGHITn1 hit clr VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGHITn2 hit gl VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGHITn3 hit hit_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGHITp1 GHIT_1 clr VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGHITp2 GHIT_2 gl GHIT_1 VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGHITp3 hit hit_n GHIT_2 VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGHITNn1 hit_n s_hit VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGHITNn2 hit_n hit VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGHITNp1 GHITN_1 s_hit VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGHITNp2 hit_n hit GHITN_1 VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCHIT hit VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCHITN hit_n VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XGONn1 ON hit_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGONn2 ON off VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGONn3 ON gl VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGONp1 GON_1 hit_n VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XGONp2 GON_2 off GON_1 VBAT sky130_fd_pr__pfet_g5v0d10v5 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XGONp3 ON gl GON_2 VBAT sky130_fd_pr__pfet_g5v0d10v5 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* blanking after the switch turns on
XPT tc pref VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCT tc VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XNTR tc hit_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIBLn blk_n tc VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIBLp blk_n tc VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIBLBn blk blk_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIBLBp blk blk_n VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* The rise of NODE couples gc up through M1's gate, and the sinks alone would need a few
* hundred ns to pull it back. A sink of about 7 times N2 brings gc to just below its final
* value during the blanking, so the pair is settled from below when the off decision is read.
XGRECn1 recover hit_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGRECn2 recover blk VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGRECp1 GREC_1 hit_n VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGRECp2 recover blk GREC_1 VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNRS gc recover rec_x VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNRC rec_x nref VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* off latch
XGSOFFn1 s_off hit_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGSOFFn2 s_off blk_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGSOFFn3 s_off cmp VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGSOFFp1 GSOFF_1 hit_n VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGSOFFp2 GSOFF_2 blk_n GSOFF_1 VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGSOFFp3 s_off cmp GSOFF_2 VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* three in series, widened so that OFF rises as fast as with two, since its delay is trip current
XGOFFn1 off clr VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGOFFn2 off off_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGOFFn3 off gl VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGOFFp1 GOFF_1 clr VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=6 L=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XGOFFp2 GOFF_2 gl GOFF_1 VBAT sky130_fd_pr__pfet_g5v0d10v5 W=6 L=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XGOFFp3 off off_n GOFF_2 VBAT sky130_fd_pr__pfet_g5v0d10v5 W=6 L=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XGOFFNn1 off_n s_off VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGOFFNn2 off_n off VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGOFFNp1 GOFFN_1 s_off VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGOFFNp2 off_n off GOFFN_1 VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCOFF off VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCOFFN off_n VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* node back below the battery after the off decision
* A pair of its own compares NODE with VBAT, so DONE's threshold does not move with gc, which
* the step of NODE onto the body diode kicks by half a volt through M1. MD1 runs at twice the
* current density of MD2, so dd reads high above about VBAT + 20 mV. MD2 idles at a sixth of the
* reference through the whole event, and at the off decision MD2's sink grows eightfold and MD1
* is switched in, so dd falls within a few ns of the node passing the threshold.
XMD2 gd gd VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD1 md_d gd NODE VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDS dd off_n md_d VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNDG gd nref VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNDGS gd off dg_s VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNDGF dg_s nref VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=3.5 L=2 ad=1.015 as=1.015 pd=7.58 ps=7.58
XNDDS dd off dd_s VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNDD dd_s nref VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNDOFF dd off_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIABn above_n dd VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIABp above_n dd VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIABBn above above_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIABBp above above_n VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ARM waits about 30 ns after the off edge, so that the turn-off step of NODE has passed.
* The slow edge also keeps a long simulator step from setting OFF, ARM and DONE at once.
XNOS off_slow off VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPOS off_slow off VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCOS off_slow VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XIOLn off_late off_slow VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIOLp off_late off_slow VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIOLNn off_late_n off_late VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIOLNp off_late_n off_late VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGSARMn1 s_arm off_late_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGSARMn2 s_arm above_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGSARMp1 GSARM_1 off_late_n VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGSARMp2 s_arm above_n GSARM_1 VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGARMn1 arm clr VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGARMn2 arm arm_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGARMn3 arm gl VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGARMn4 arm off_late_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGARMp1 GARM_1 clr VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XGARMp2 GARM_2 gl GARM_1 VBAT sky130_fd_pr__pfet_g5v0d10v5 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XGARMp3 GARM_3 off_late_n GARM_2 VBAT sky130_fd_pr__pfet_g5v0d10v5 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XGARMp4 arm arm_n GARM_3 VBAT sky130_fd_pr__pfet_g5v0d10v5 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XGARMNn1 arm_n s_arm VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGARMNn2 arm_n arm VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGARMNp1 GARMN_1 s_arm VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGARMNp2 arm_n arm GARMN_1 VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCARM arm VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCARMN arm_n VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XGSDONEn1 s_done arm_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGSDONEn2 s_done above VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGSDONEp1 GSDONE_1 arm_n VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGSDONEp2 s_done above GSDONE_1 VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Every latch is held cleared while the low-side switch is on, ARM also until OFF_LATE, and DONE
* until ARM and while the node reads above the battery, so that a long simulator step finds only
* one state for them. DONE is the exception while the switch is on after a delivery: lh_drv turns
* the switch on from DONE and holds it until HOLD rises, so DONE must keep its state there. kept_n
* samples ended_n while the switch is off and holds it on a capacitor while it is on, and DONE
* is forced to the sample.
XTKPn kept_n gl_n ended_n VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTKPp kept_n gl ended_n VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCKP kept_n VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
* kept_n is tied high whenever the latches are cleared. The held switch stays on for a whole
* half-cycle, and from power-up until the first event, and the floating sample drifted to
* mid-rail there, where its inverter drew 0.6 uA.
XKPCa kept_n idle_n VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKPCb kept_n hold_n VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIKPn kept kept_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIKPp kept kept_n VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGDONEn1 ended clr VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGDONEn2 ended ended_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGDONEn3 GDONE_a gl VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGDONEn4 ended kept_n GDONE_a VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGDONEn5 GDONE_b arm_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGDONEn6 GDONE_b above VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGDONEn7 ended gl_n GDONE_b VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGDONEp1 GDONE_1 clr VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XGDONEp2 GDONE_2 gl GDONE_1 VBAT sky130_fd_pr__pfet_g5v0d10v5 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XGDONEp3 GDONE_2 kept_n GDONE_1 VBAT sky130_fd_pr__pfet_g5v0d10v5 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XGDONEp4 GDONE_3 gl_n GDONE_2 VBAT sky130_fd_pr__pfet_g5v0d10v5 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XGDONEp5 GDONE_4 arm_n GDONE_2 VBAT sky130_fd_pr__pfet_g5v0d10v5 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XGDONEp6 GDONE_3 above GDONE_4 VBAT sky130_fd_pr__pfet_g5v0d10v5 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XGDONEp7 ended ended_n GDONE_3 VBAT sky130_fd_pr__pfet_g5v0d10v5 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XGDONENn1 ended_n s_done VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGDONENn2 ended_n ended VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGDONENn3 GDONEN_a gl VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGDONENn4 ended_n kept GDONEN_a VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGDONENp1 GDONEN_1 s_done VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGDONENp2 GDONEN_2 gl GDONEN_1 VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGDONENp3 GDONEN_2 kept GDONEN_1 VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGDONENp4 ended_n ended GDONEN_2 VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCDONE ended VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCDONEN ended_n VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XIDO1n done_n ended VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIDO1p done_n ended VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIDO2n DONE done_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIDO2p DONE done_n VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* gate driver for about 1 pF
XIDR1n dr1 ON VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIDR1p dr1 ON VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIDR2n dr2 dr1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=6 L=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XIDR2p dr2 dr1 VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=12 L=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XIDR3n G_D dr2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XIDR3p G_D dr2 VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=40 L=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
.ends
