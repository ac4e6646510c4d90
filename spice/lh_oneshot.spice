* energizing one-shot
.subckt lh_oneshot FIRE T0 T1 T2 T3 OS WIN VBAT VSS

* fire buffer
XMFP1 FIREB FIRE VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFN1 FIREB FIRE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFP2 ARM FIREB VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFN2 ARM FIREB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reference, I = Vgs(M1) / R
* M1 is a replica of the MT1 threshold devices, so the width is close to k R C
XM1 B A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2 CM B A VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2.2 Mohm, 0.34 uA at tt
XR0 A R1 VSS sky130_fd_pr__res_high_po W=0.35 L=300
XR1 R1 R2 VSS sky130_fd_pr__res_high_po W=0.35 L=300
XR2 R2 R3 VSS sky130_fd_pr__res_high_po W=0.35 L=300
XR3 R3 R4 VSS sky130_fd_pr__res_high_po W=0.35 L=300
XR4 R4 R5 VSS sky130_fd_pr__res_high_po W=0.35 L=300
XR5 R5 R6 VSS sky130_fd_pr__res_high_po W=0.35 L=300
XR6 R6 R7 VSS sky130_fd_pr__res_high_po W=0.35 L=300
XR7 R7 VSS VSS sky130_fd_pr__res_high_po W=0.35 L=300
* every mirror drain sits one Vsg below VBAT behind a cascode, so the ratio does not follow VBAT
* cascodes are 4 um long because at 2 um their drain current grew 12 % from 2.7 to 4.5 V at ss, 0 C
XMCM CM CC C VBAT sky130_fd_pr__pfet_g5v0d10v5 W=21 L=4 ad=6.09 as=6.09 pd=42.58 ps=42.58
XMPM0 C CM VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPM1 C CM VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPM2 C CM VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPM3 C CM VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPM4 C CM VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPM5 C CM VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPM6 C CM VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPM7 C CM VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPM8 C CM VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPM9 C CM VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPM10 C CM VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPM11 C CM VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPM12 C CM VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPM13 C CM VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPM14 C CM VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPM15 C CM VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPM16 C CM VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPM17 C CM VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPM18 C CM VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPM19 C CM VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPM20 C CM VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPM21 C CM VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPM22 C CM VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPM23 C CM VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPM24 C CM VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPM25 C CM VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPM26 C CM VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPM27 C CM VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPM28 C CM VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPM29 C CM VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPM30 C CM VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPM31 C CM VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPM32 C CM VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPM33 C CM VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPM34 C CM VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPM35 C CM VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPM36 C CM VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPM37 C CM VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPM38 C CM VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPM39 C CM VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPM40 C CM VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPM41 C CM VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPB0 B CM VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPB1 B CM VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPB2 B CM VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPB3 B CM VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* idle state
XMRC CM ARM VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRB B FIREB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRCC CC FIREB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cascode bias
XMCS K0 FIREB VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC1 K1 K1 K0 VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC2 CC CC K1 VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCB CC A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* start-up
* MS1 pulls the mirror on until B rises, then G stays low for the rest of the fire
* the ramp is held at VSS while G is high
XMGP G ARM VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* weak, so the mirror is not driven far past its operating point
XMS1 CM G S VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS2 S ARM VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMG G B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* first threshold, cascoded so its trip does not follow VBAT
* four replicas of M1 share its current, so they trip about n UT ln 4 below Vgs(M1); that term
* falls with temperature against the resistor's positive coefficient
XMT1A DC RAMP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT1B DC RAMP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT1C DC RAMP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT1D DC RAMP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMK1 D B DC VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPD0 DY CM VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPD1 DY CM VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPD2 DY CM VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPD3 DY CM VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCDY D CC DY VBAT sky130_fd_pr__pfet_g5v0d10v5 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRD D ARM VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* second threshold, one Vgs plus three native diodes, WIN at about twice the OS width
XMT2 EC RAMP F VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMK2 E B EC VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT3 F F F2 VSS sky130_fd_pr__nfet_05v0_nvt W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT4 F2 F2 F3 VSS sky130_fd_pr__nfet_05v0_nvt W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT5 F3 F3 VSS VSS sky130_fd_pr__nfet_05v0_nvt W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPE0 EY CM VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPE1 EY CM VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPE2 EY CM VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPE3 EY CM VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCEY E CC EY VBAT sky130_fd_pr__pfet_g5v0d10v5 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRE E ARM VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ramp current
* A set trim bit removes 2^i unit sources and adds 2^i unit capacitors, so the steps stay near 4.5 % over the code range
XMU0 YF CM VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU1 YF CM VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU2 YF CM VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU3 YF CM VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU4 YF CM VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU5 YF CM VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU6 YF CM VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU7 YF CM VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU8 YF CM VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU9 YF CM VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU10 YF CM VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU11 YF CM VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU12 YF CM VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU13 YF CM VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU14 YF CM VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU15 YF CM VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU16 YF CM VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU17 YF CM VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU18 YF CM VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU19 YF CM VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU20 YF CM VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU21 YF CM VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU22 YF CM VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU23 YF CM VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU24 YF CM VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU25 YF CM VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU26 YF CM VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU27 YF CM VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU28 YF CM VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU29 YF CM VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU30 YF CM VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU31 YF CM VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU32 YF CM VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU33 YF CM VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU34 YF CM VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU35 YF CM VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU36 YF CM VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCF RAMP CC YF VBAT sky130_fd_pr__pfet_g5v0d10v5 W=18.5 L=4 ad=5.365 as=5.365 pd=37.58 ps=37.58
XMU0_0 Y0 CM VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCY0 Z0 CC Y0 VBAT sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSY0 RAMP T0 Z0 VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU1_0 Y1 CM VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU1_1 Y1 CM VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCY1 Z1 CC Y1 VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSY1 RAMP T1 Z1 VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU2_0 Y2 CM VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU2_1 Y2 CM VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU2_2 Y2 CM VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU2_3 Y2 CM VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCY2 Z2 CC Y2 VBAT sky130_fd_pr__pfet_g5v0d10v5 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSY2 RAMP T2 Z2 VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU3_0 Y3 CM VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU3_1 Y3 CM VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU3_2 Y3 CM VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU3_3 Y3 CM VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU3_4 Y3 CM VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU3_5 Y3 CM VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU3_6 Y3 CM VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU3_7 Y3 CM VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCY3 Z3 CC Y3 VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSY3 RAMP T3 Z3 VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ramp capacitor, 100 fF units
XC0 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=6.921 L=6.921
XC1 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=6.921 L=6.921
XC2 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=6.921 L=6.921
XC3 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=6.921 L=6.921
XC4 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=6.921 L=6.921
XC5 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=6.921 L=6.921
XC6 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=6.921 L=6.921
XC7 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=6.921 L=6.921
XC8 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=6.921 L=6.921
XC9 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=6.921 L=6.921
XC10 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=6.921 L=6.921
XC11 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=6.921 L=6.921
XC12 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=6.921 L=6.921
XC13 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=6.921 L=6.921
XC14 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=6.921 L=6.921
XC15 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=6.921 L=6.921
XC16 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=6.921 L=6.921
XC17 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=6.921 L=6.921
XC18 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=6.921 L=6.921
XC19 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=6.921 L=6.921
XC20 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=6.921 L=6.921
XC21 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=6.921 L=6.921
XC22 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=6.921 L=6.921
XC23 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=6.921 L=6.921
XC24 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=6.921 L=6.921
XC25 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=6.921 L=6.921
XC26 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=6.921 L=6.921
XC27 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=6.921 L=6.921
XC28 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=6.921 L=6.921
XC29 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=6.921 L=6.921
XC30 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=6.921 L=6.921
XC31 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=6.921 L=6.921
XC32 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=6.921 L=6.921
XC33 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=6.921 L=6.921
XC34 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=6.921 L=6.921
XC35 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=6.921 L=6.921
XC36 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=6.921 L=6.921
XC0_0 RAMP X0 sky130_fd_pr__cap_mim_m3_1 W=6.921 L=6.921
XMSX0 X0 T0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC1_0 RAMP X1 sky130_fd_pr__cap_mim_m3_1 W=6.921 L=6.921
XC1_1 RAMP X1 sky130_fd_pr__cap_mim_m3_1 W=6.921 L=6.921
XMSX1 X1 T1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC2_0 RAMP X2 sky130_fd_pr__cap_mim_m3_1 W=6.921 L=6.921
XC2_1 RAMP X2 sky130_fd_pr__cap_mim_m3_1 W=6.921 L=6.921
XC2_2 RAMP X2 sky130_fd_pr__cap_mim_m3_1 W=6.921 L=6.921
XC2_3 RAMP X2 sky130_fd_pr__cap_mim_m3_1 W=6.921 L=6.921
XMSX2 X2 T2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC3_0 RAMP X3 sky130_fd_pr__cap_mim_m3_1 W=6.921 L=6.921
XC3_1 RAMP X3 sky130_fd_pr__cap_mim_m3_1 W=6.921 L=6.921
XC3_2 RAMP X3 sky130_fd_pr__cap_mim_m3_1 W=6.921 L=6.921
XC3_3 RAMP X3 sky130_fd_pr__cap_mim_m3_1 W=6.921 L=6.921
XC3_4 RAMP X3 sky130_fd_pr__cap_mim_m3_1 W=6.921 L=6.921
XC3_5 RAMP X3 sky130_fd_pr__cap_mim_m3_1 W=6.921 L=6.921
XC3_6 RAMP X3 sky130_fd_pr__cap_mim_m3_1 W=6.921 L=6.921
XC3_7 RAMP X3 sky130_fd_pr__cap_mim_m3_1 W=6.921 L=6.921
XMSX3 X3 T3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRR RAMP FIREB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRR2 RAMP G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* outputs
* slow input on D, so the first gate is starved
XMOP1 OSB D VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMOP2 OSB ARM VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMON1 OSB D N1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMON2 N1 ARM VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOP3 OS OSB VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=6 L=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMON3 OS OSB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMEP1 EB E VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMEN1 EB E VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMWP1 WINB EB VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMWP2 WINB ARM VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMWN1 WINB EB N2 VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMWN2 N2 ARM VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMWP3 WIN WINB VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMWN3 WIN WINB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
