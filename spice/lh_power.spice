* leeharv power stage
.subckt lh_power PZT LX VBATP VSS G_S1 G_SN G_DN G_DI

* S1, PZT to ground
* 18 units of 2 x 25 um, 2.7 ohm at ss, 2.7 V, 0 C
XS1_1 PZT G_S1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=50 L=0.5 ad=14.5 as=14.5 pd=51.16 ps=51.16
XS1_2 PZT G_S1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=50 L=0.5 ad=14.5 as=14.5 pd=51.16 ps=51.16
XS1_3 PZT G_S1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=50 L=0.5 ad=14.5 as=14.5 pd=51.16 ps=51.16
XS1_4 PZT G_S1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=50 L=0.5 ad=14.5 as=14.5 pd=51.16 ps=51.16
XS1_5 PZT G_S1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=50 L=0.5 ad=14.5 as=14.5 pd=51.16 ps=51.16
XS1_6 PZT G_S1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=50 L=0.5 ad=14.5 as=14.5 pd=51.16 ps=51.16
XS1_7 PZT G_S1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=50 L=0.5 ad=14.5 as=14.5 pd=51.16 ps=51.16
XS1_8 PZT G_S1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=50 L=0.5 ad=14.5 as=14.5 pd=51.16 ps=51.16
XS1_9 PZT G_S1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=50 L=0.5 ad=14.5 as=14.5 pd=51.16 ps=51.16
XS1_10 PZT G_S1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=50 L=0.5 ad=14.5 as=14.5 pd=51.16 ps=51.16
XS1_11 PZT G_S1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=50 L=0.5 ad=14.5 as=14.5 pd=51.16 ps=51.16
XS1_12 PZT G_S1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=50 L=0.5 ad=14.5 as=14.5 pd=51.16 ps=51.16
XS1_13 PZT G_S1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=50 L=0.5 ad=14.5 as=14.5 pd=51.16 ps=51.16
XS1_14 PZT G_S1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=50 L=0.5 ad=14.5 as=14.5 pd=51.16 ps=51.16
XS1_15 PZT G_S1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=50 L=0.5 ad=14.5 as=14.5 pd=51.16 ps=51.16
XS1_16 PZT G_S1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=50 L=0.5 ad=14.5 as=14.5 pd=51.16 ps=51.16
XS1_17 PZT G_S1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=50 L=0.5 ad=14.5 as=14.5 pd=51.16 ps=51.16
XS1_18 PZT G_S1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=50 L=0.5 ad=14.5 as=14.5 pd=51.16 ps=51.16

* SN, LX to ground
XSN_1 LX G_SN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=50 L=0.5 ad=14.5 as=14.5 pd=51.16 ps=51.16
XSN_2 LX G_SN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=50 L=0.5 ad=14.5 as=14.5 pd=51.16 ps=51.16
XSN_3 LX G_SN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=50 L=0.5 ad=14.5 as=14.5 pd=51.16 ps=51.16
XSN_4 LX G_SN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=50 L=0.5 ad=14.5 as=14.5 pd=51.16 ps=51.16
XSN_5 LX G_SN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=50 L=0.5 ad=14.5 as=14.5 pd=51.16 ps=51.16
XSN_6 LX G_SN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=50 L=0.5 ad=14.5 as=14.5 pd=51.16 ps=51.16
XSN_7 LX G_SN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=50 L=0.5 ad=14.5 as=14.5 pd=51.16 ps=51.16
XSN_8 LX G_SN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=50 L=0.5 ad=14.5 as=14.5 pd=51.16 ps=51.16
XSN_9 LX G_SN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=50 L=0.5 ad=14.5 as=14.5 pd=51.16 ps=51.16
XSN_10 LX G_SN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=50 L=0.5 ad=14.5 as=14.5 pd=51.16 ps=51.16
XSN_11 LX G_SN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=50 L=0.5 ad=14.5 as=14.5 pd=51.16 ps=51.16
XSN_12 LX G_SN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=50 L=0.5 ad=14.5 as=14.5 pd=51.16 ps=51.16
XSN_13 LX G_SN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=50 L=0.5 ad=14.5 as=14.5 pd=51.16 ps=51.16
XSN_14 LX G_SN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=50 L=0.5 ad=14.5 as=14.5 pd=51.16 ps=51.16
XSN_15 LX G_SN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=50 L=0.5 ad=14.5 as=14.5 pd=51.16 ps=51.16
XSN_16 LX G_SN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=50 L=0.5 ad=14.5 as=14.5 pd=51.16 ps=51.16
XSN_17 LX G_SN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=50 L=0.5 ad=14.5 as=14.5 pd=51.16 ps=51.16
XSN_18 LX G_SN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=50 L=0.5 ad=14.5 as=14.5 pd=51.16 ps=51.16

* DN, LX to battery
* 9 units of 2 x 25 um, 19 ohm at ss, 2.7 V, 0 C and 13 ohm at ff, 4.5 V
XDN_1 LX G_DN VBATP VBATP sky130_fd_pr__pfet_g5v0d10v5 W=50 L=0.5 ad=14.5 as=14.5 pd=51.16 ps=51.16
XDN_2 LX G_DN VBATP VBATP sky130_fd_pr__pfet_g5v0d10v5 W=50 L=0.5 ad=14.5 as=14.5 pd=51.16 ps=51.16
XDN_3 LX G_DN VBATP VBATP sky130_fd_pr__pfet_g5v0d10v5 W=50 L=0.5 ad=14.5 as=14.5 pd=51.16 ps=51.16
XDN_4 LX G_DN VBATP VBATP sky130_fd_pr__pfet_g5v0d10v5 W=50 L=0.5 ad=14.5 as=14.5 pd=51.16 ps=51.16
XDN_5 LX G_DN VBATP VBATP sky130_fd_pr__pfet_g5v0d10v5 W=50 L=0.5 ad=14.5 as=14.5 pd=51.16 ps=51.16
XDN_6 LX G_DN VBATP VBATP sky130_fd_pr__pfet_g5v0d10v5 W=50 L=0.5 ad=14.5 as=14.5 pd=51.16 ps=51.16
XDN_7 LX G_DN VBATP VBATP sky130_fd_pr__pfet_g5v0d10v5 W=50 L=0.5 ad=14.5 as=14.5 pd=51.16 ps=51.16
XDN_8 LX G_DN VBATP VBATP sky130_fd_pr__pfet_g5v0d10v5 W=50 L=0.5 ad=14.5 as=14.5 pd=51.16 ps=51.16
XDN_9 LX G_DN VBATP VBATP sky130_fd_pr__pfet_g5v0d10v5 W=50 L=0.5 ad=14.5 as=14.5 pd=51.16 ps=51.16

* DI, PZT to battery
XDI_1 PZT G_DI VBATP VBATP sky130_fd_pr__pfet_g5v0d10v5 W=50 L=0.5 ad=14.5 as=14.5 pd=51.16 ps=51.16
XDI_2 PZT G_DI VBATP VBATP sky130_fd_pr__pfet_g5v0d10v5 W=50 L=0.5 ad=14.5 as=14.5 pd=51.16 ps=51.16
XDI_3 PZT G_DI VBATP VBATP sky130_fd_pr__pfet_g5v0d10v5 W=50 L=0.5 ad=14.5 as=14.5 pd=51.16 ps=51.16
XDI_4 PZT G_DI VBATP VBATP sky130_fd_pr__pfet_g5v0d10v5 W=50 L=0.5 ad=14.5 as=14.5 pd=51.16 ps=51.16
XDI_5 PZT G_DI VBATP VBATP sky130_fd_pr__pfet_g5v0d10v5 W=50 L=0.5 ad=14.5 as=14.5 pd=51.16 ps=51.16
XDI_6 PZT G_DI VBATP VBATP sky130_fd_pr__pfet_g5v0d10v5 W=50 L=0.5 ad=14.5 as=14.5 pd=51.16 ps=51.16
XDI_7 PZT G_DI VBATP VBATP sky130_fd_pr__pfet_g5v0d10v5 W=50 L=0.5 ad=14.5 as=14.5 pd=51.16 ps=51.16
XDI_8 PZT G_DI VBATP VBATP sky130_fd_pr__pfet_g5v0d10v5 W=50 L=0.5 ad=14.5 as=14.5 pd=51.16 ps=51.16
XDI_9 PZT G_DI VBATP VBATP sky130_fd_pr__pfet_g5v0d10v5 W=50 L=0.5 ad=14.5 as=14.5 pd=51.16 ps=51.16

* Vertical PNP of each PMOS drain, which the MOS model leaves out. The 130 um2 of drain
* is covered by 11 emitters of 11.56 um2, so the substrate takes its share of the body diode current.

* under DN
XQN_1 VSS VBATP LX sky130_fd_pr__pnp_05v5_W3p40L3p40
XQN_2 VSS VBATP LX sky130_fd_pr__pnp_05v5_W3p40L3p40
XQN_3 VSS VBATP LX sky130_fd_pr__pnp_05v5_W3p40L3p40
XQN_4 VSS VBATP LX sky130_fd_pr__pnp_05v5_W3p40L3p40
XQN_5 VSS VBATP LX sky130_fd_pr__pnp_05v5_W3p40L3p40
XQN_6 VSS VBATP LX sky130_fd_pr__pnp_05v5_W3p40L3p40
XQN_7 VSS VBATP LX sky130_fd_pr__pnp_05v5_W3p40L3p40
XQN_8 VSS VBATP LX sky130_fd_pr__pnp_05v5_W3p40L3p40
XQN_9 VSS VBATP LX sky130_fd_pr__pnp_05v5_W3p40L3p40
XQN_10 VSS VBATP LX sky130_fd_pr__pnp_05v5_W3p40L3p40
XQN_11 VSS VBATP LX sky130_fd_pr__pnp_05v5_W3p40L3p40

* under DI
XQI_1 VSS VBATP PZT sky130_fd_pr__pnp_05v5_W3p40L3p40
XQI_2 VSS VBATP PZT sky130_fd_pr__pnp_05v5_W3p40L3p40
XQI_3 VSS VBATP PZT sky130_fd_pr__pnp_05v5_W3p40L3p40
XQI_4 VSS VBATP PZT sky130_fd_pr__pnp_05v5_W3p40L3p40
XQI_5 VSS VBATP PZT sky130_fd_pr__pnp_05v5_W3p40L3p40
XQI_6 VSS VBATP PZT sky130_fd_pr__pnp_05v5_W3p40L3p40
XQI_7 VSS VBATP PZT sky130_fd_pr__pnp_05v5_W3p40L3p40
XQI_8 VSS VBATP PZT sky130_fd_pr__pnp_05v5_W3p40L3p40
XQI_9 VSS VBATP PZT sky130_fd_pr__pnp_05v5_W3p40L3p40
XQI_10 VSS VBATP PZT sky130_fd_pr__pnp_05v5_W3p40L3p40
XQI_11 VSS VBATP PZT sky130_fd_pr__pnp_05v5_W3p40L3p40
.ends
