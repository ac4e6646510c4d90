* leeharv power stage
.subckt lh_power PZT LX VBATP VSS G_S1 G_SN G_DN G_DI

* low-side switches
* 19 fingers of 50 um, 2.5 ohm at ss, 2.7 V, 0 C; 18 fingers gave 3.03 ohm at ff, 70 C, 2.7 V
XS1 PZT G_S1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=950 L=0.5 nf=19 ad=275.5 as=275.5 pd=972.04 ps=972.04
XSN LX G_SN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=950 L=0.5 nf=19 ad=275.5 as=275.5 pd=972.04 ps=972.04

* diode switches, source and well on VBATP
* 9 fingers of 50 um, 19 ohm at ss, 2.7 V, 0 C and 13 ohm at ff, 4.5 V
XDN LX G_DN VBATP VBATP sky130_fd_pr__pfet_g5v0d10v5 W=450 L=0.5 nf=9 ad=130.5 as=130.5 pd=460.44 ps=460.44
XDI PZT G_DI VBATP VBATP sky130_fd_pr__pfet_g5v0d10v5 W=450 L=0.5 nf=9 ad=130.5 as=130.5 pd=460.44 ps=460.44

* substrate PNP of each diode switch drain
* The MOS model leaves out the vertical PNP under a p+ drain in its n-well. The 130 um2 of drain
* is modelled as 11 emitters of 11.56 um2, so the substrate takes its share of the body diode
* current. The kit's mult sets only the mismatch of this model, so m sets the count.
XQN VSS VBATP LX sky130_fd_pr__pnp_05v5_W3p40L3p40 mult=11 m=11
XQI VSS VBATP PZT sky130_fd_pr__pnp_05v5_W3p40L3p40 mult=11 m=11
.ends
