* Peak detector: sense mux, RC-delayed copy and CP_PK
.subckt lh_peak PZT LX SEL ARMED RESTART IBP PK VBAT VSS params: rscale=1

* control inverters
XISELP sel_b SEL VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XISELN sel_b SEL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIRSTP restart_b RESTART VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIRSTN restart_b RESTART VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIARMP armed_b ARMED VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIARMN armed_b ARMED VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* sense mux, LX while SEL is high
* Each path is a series pair with a grounded midpoint, so a pin that is off and swings to
* -0.5 V or VBAT + 0.7 V cannot reach sense.
XMLA lx_mid SEL LX VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLB sense SEL lx_mid VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLC lx_mid sel_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMZA pzt_mid sel_b PZT VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMZB sense sel_b pzt_mid VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMZC pzt_mid SEL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* delayed copy, 20.6 Mohm (10 x 280 um of 0.35 um res_xhigh_po) and 9.4 pF, tau 0.2 ms at tt
* rscale stretches the resistor so that a bench can reach either end of the kit's tau range
XR1 sense copy1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l={280*rscale}
XR2 copy1 copy2 VSS sky130_fd_pr__res_xhigh_po w=0.35 l={280*rscale}
XR3 copy2 copy3 VSS sky130_fd_pr__res_xhigh_po w=0.35 l={280*rscale}
XR4 copy3 copy4 VSS sky130_fd_pr__res_xhigh_po w=0.35 l={280*rscale}
XR5 copy4 copy5 VSS sky130_fd_pr__res_xhigh_po w=0.35 l={280*rscale}
XR6 copy5 copy6 VSS sky130_fd_pr__res_xhigh_po w=0.35 l={280*rscale}
XR7 copy6 copy7 VSS sky130_fd_pr__res_xhigh_po w=0.35 l={280*rscale}
XR8 copy7 copy8 VSS sky130_fd_pr__res_xhigh_po w=0.35 l={280*rscale}
XR9 copy8 copy9 VSS sky130_fd_pr__res_xhigh_po w=0.35 l={280*rscale}
XR10 copy9 copy VSS sky130_fd_pr__res_xhigh_po w=0.35 l={280*rscale}
XC1 copy VSS sky130_fd_pr__cap_mim_m3_1 w=28 l=28
XC2 copy VSS sky130_fd_pr__cap_mim_m3_1 w=28 l=28
XC3 copy VSS sky130_fd_pr__cap_mim_m3_1 w=28 l=28
XC4 copy VSS sky130_fd_pr__cap_mim_m3_1 w=28 l=28
XC5 copy VSS sky130_fd_pr__cap_mim_m3_1 w=28 l=28
XC6 copy VSS sky130_fd_pr__cap_mim_m3_1 w=28 l=28

* input crossing, swapped while RESTART is high
XMXA in_d restart_b sense VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMXB in_o restart_b copy VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMXC in_d RESTART copy VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMXD in_o RESTART sense VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bias, IBP units of 0.85 nA at tt
XPREF1 IBP IBP VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=2 L=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPREF2 IBP IBP VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=2 L=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 0.8 pF on IBP, so that the output edges do not kick the tail currents
XCB VBAT IBP sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XPTAIL1 tail IBP VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=2 L=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPTAIL2 tail IBP VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=2 L=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPTAIL3 tail IBP VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=2 L=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPTAIL4 tail IBP VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=2 L=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPTAIL5 tail IBP VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=2 L=10 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair, 360 um2 a device for 0.6 mV of random offset each
XMIND fold_d in_d tail VBAT sky130_fd_pr__pfet_g5v0d10v5 W=18 L=20 ad=5.22 as=5.22 pd=36.58 ps=36.58
XMINO fold_o in_o tail VBAT sky130_fd_pr__pfet_g5v0d10v5 W=18 L=20 ad=5.22 as=5.22 pd=36.58 ps=36.58

* load
* The threshold is n Ut ln(units on fold_o / units on fold_d): 22.5 / 19 (6.5 mV) while ARMED is
* low, restart included, and 20.5 / 19 (2.7 mV) while it is high, so PK is high at equal inputs
* in both, and in restart too, where the inputs are crossed. Crossed, that threshold makes the
* decision late, about 0.4 ms after the copy crosses the pin, which itself happens tau after the
* peak. Once the sensed pin has risen, five more diode units make it 22.5 / 24 (2 mV early), as
* in a normal fire. In the wrong half the pin never rises, so there the decision waits for the
* pin to fall 6.5 mV below its copy.
XND1 fold_d fold_d VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XND2 fold_d fold_d VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XND3 fold_d fold_d VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XND4 fold_d fold_d VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XND5 fold_d fold_d VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XND6 fold_d fold_d VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XND7 fold_d fold_d VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XND8 fold_d fold_d VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XND9 fold_d fold_d VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XND10 fold_d fold_d VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XND11 fold_d fold_d VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XND12 fold_d fold_d VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XND13 fold_d fold_d VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XND14 fold_d fold_d VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XND15 fold_d fold_d VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XND16 fold_d fold_d VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XND17 fold_d fold_d VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XND18 fold_d fold_d VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XND19 fold_d fold_d VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNO1 fold_o fold_d VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNO2 fold_o fold_d VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNO3 fold_o fold_d VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNO4 fold_o fold_d VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNO5 fold_o fold_d VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNO6 fold_o fold_d VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNO7 fold_o fold_d VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNO8 fold_o fold_d VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNO9 fold_o fold_d VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNO10 fold_o fold_d VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNO11 fold_o fold_d VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNO12 fold_o fold_d VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNO13 fold_o fold_d VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNO14 fold_o fold_d VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNO15 fold_o fold_d VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNO16 fold_o fold_d VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNO17 fold_o fold_d VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNO18 fold_o fold_d VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNO19 fold_o fold_d VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
* diode unit, holds the first-stage gain near 19 so that fold_o stays close to its trip point
XNY fold_o fold_o VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58

* threshold step
XNS1 extra fold_d VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNS2 extra fold_d VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNSA fold_o armed_b extra VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* half unit, two devices in series, for 0.7 mV more armed threshold than 20 / 19
XNH1 fold_o fold_d half VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
* dummy on ARMED takes back the charge that NSA puts on fold_o as it opens
XNSD fold_o ARMED fold_o VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* restart clamp
* In restart the falling crossing starts with fold_o far below fold_d. The native diode lets it
* recover in time at slow. It is switched out otherwise, because at fast it lowers the gain.
* The switch follows risen, not RESTART. With the pin at rest the clamp held fold_o only 12 to
* 19 mV below its trip point at fast, and the bias dip at the end of the restart hold or a 30 mV
* ring on the pin fired the crossed decision. Until the pin has risen, fold_o sits near VSS.
XNC fold_d fold_d clamp VSS sky130_fd_pr__nfet_05v0_nvt W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNCS clamp risen fold_o VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* second stage, fold_o against fold_d, 2.5 nA
XP2T1 tail2 IBP VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=2 L=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2T2 tail2 IBP VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=2 L=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2T3 tail2 IBP VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=2 L=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
* narrow inputs keep the Miller charge from stage2 off fold_o
XP2O stage2 fold_o tail2 VBAT sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2D mirror2 fold_d tail2 VBAT sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN2D mirror2 mirror2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2O stage2 mirror2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* third stage, 1.7 nA load, conducts only while PK is high
XN3 stage3 stage2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP3L1 stage3 IBP VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=2 L=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP3L2 stage3 IBP VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=2 L=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
* MOS capacitor from stage3 back to fold_o, so the decision completes once stage 3 moves
XNFB fold_o stage3 fold_o VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* hysteresis, about 17 nA more pull-up on stage3 once pk_b has fallen
* stage3 then leaves the first inverter's input range at tens of nA instead of 1.7 nA.
XPHS hys_s pk_b VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPHL stage3 IBP hys_s VBAT sky130_fd_pr__pfet_g5v0d10v5 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* output
* The first pull-up runs through a copy of IBP of about 0.2 uA, so the nA ramp of stage3 crosses
* this inverter without crossbar current. The limiter sits at pk_b, because on the other side of
* the switch its stored charge would kick pk_b back.
XPBUF pk_sw stage3 VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPLIM pk_b IBP pk_sw VBAT sky130_fd_pr__pfet_g5v0d10v5 W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XNBUF pk_b stage3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* long second inverter, few uA while pk_b crosses
XIPK1P pk_c pk_b VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIPK1N pk_c pk_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIPK2P PK pk_c VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIPK2N PK pk_c VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* second device of the half unit
XNH2 half fold_d VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58

* restart step, five diode units on fold_d while risen is high
XNR1 fold_d1 fold_d VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNR2 fold_d2 fold_d VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNR3 fold_d3 fold_d VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNR4 fold_d4 fold_d VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNR5 fold_d5 fold_d VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNRS1 fold_d risen fold_d1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNRS2 fold_d risen fold_d2 VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNRS3 fold_d risen fold_d3 VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNRS4 fold_d risen fold_d4 VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNRS5 fold_d risen fold_d5 VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pin level in restart, nA only while RESTART is high
* risen goes high once the sensed pin is about n Ut ln 8 (75 mV) above VSS. It is held at VSS
* outside restart, so the restart step never acts in normal operation.
XPLT ltail_s IBP VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=2 L=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPLS ltail restart_b ltail_s VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPLA1 lref sense ltail VBAT sky130_fd_pr__pfet_g5v0d10v5 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPLA2 lref sense ltail VBAT sky130_fd_pr__pfet_g5v0d10v5 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPLA3 lref sense ltail VBAT sky130_fd_pr__pfet_g5v0d10v5 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPLA4 lref sense ltail VBAT sky130_fd_pr__pfet_g5v0d10v5 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPLA5 lref sense ltail VBAT sky130_fd_pr__pfet_g5v0d10v5 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPLA6 lref sense ltail VBAT sky130_fd_pr__pfet_g5v0d10v5 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPLA7 lref sense ltail VBAT sky130_fd_pr__pfet_g5v0d10v5 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPLA8 lref sense ltail VBAT sky130_fd_pr__pfet_g5v0d10v5 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPLB risen VSS ltail VBAT sky130_fd_pr__pfet_g5v0d10v5 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNLA lref lref VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNLB risen lref VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNLZ risen restart_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends lh_peak
