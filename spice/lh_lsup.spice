* 1.8 V logic to battery level
.subckt lh_lsup IN OUT OUTB VDD VBAT VSS

* input complement on the 1.8 V rail
XMIP INB IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIN INB IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* latch
* pull-downs see only 1.62 V of gate drive at slow, so the cross-coupled loads are narrow and long
XMN1 XB IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2 Y INB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP1 XB Y VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP2 Y XB VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* missing 1.8 V rail
* Without VDD nothing drives the latch, so an off PMOS leaks Z up and MN3 forces Y low (OUT low,
* OUTB high). With VDD present MD holds Z at VSS against that leakage, a few pA, which is the
* only static current of the cell. MD is narrow and long so that its own leakage stays far below
* the leaker's when VDD is absent.
XMLK Z VBAT VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMD Z VDD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN3 Y Z VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* outputs, three 5 V gates each, sized down to keep the switching current near 0.4 mA at 4.5 V
XMOP OUT XB VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMON OUT XB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMOPB OUTB Y VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMONB OUTB Y VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends
