* Nanoamp beta multiplier with start-up and BIAS_OK
.subckt lh_bias IBP BIAS_OK VBAT VSS

* core, 4/8 um units in weak inversion at 2 nA a branch
XPA core_n core_p VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPB core_p core_p VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNA core_n core_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ratio 4 puts n Ut ln 4, about 68 mV at 27 C, across the degeneration
XNB1 core_p core_n degen VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNB2 core_p core_n degen VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNB3 core_p core_n degen VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNB4 core_p core_n degen VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* degeneration, 34 Mohm at tt (10 x 460 um of 0.35 um res_xhigh_po)
XR1 degen degen1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=460
XR2 degen1 degen2 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=460
XR3 degen2 degen3 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=460
XR4 degen3 degen4 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=460
XR5 degen4 degen5 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=460
XR6 degen5 degen6 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=460
XR7 degen6 degen7 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=460
XR8 degen7 degen8 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=460
XR9 degen8 degen9 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=460
XR10 degen9 VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=460

* IBP sink, 3/4 of a core unit, 1.7 nA at tt
XNO IBP core_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=3 L=8 ad=0.87 as=0.87 pd=6.58 ps=6.58

* start-up
* The supply ramp couples kick high, and NK then pulls core_p down into core_n until the core
* runs and NKD discharges kick. Once started, kick sits at VSS and nothing in this group conducts.
XCK VBAT kick sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XNK core_p kick core_n VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNKD kick core_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* off PMOS, leakage only, lets kick drift back up if the core ever stops
XPKU kick VBAT VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* settle timer, 0.5 pF charged by a core copy, about 0.4 ms at tt
XPT settle core_p VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCT settle VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XNT settle kick VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* flag, long first inverter to limit crowbar current on the slow ramp
XPF1 flag_b settle VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNF1 flag_b settle VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPF2 BIAS_OK flag_b VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNF2 BIAS_OK flag_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends lh_bias
