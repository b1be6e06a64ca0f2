* ---------------------------------------------------------------------------
* summer.spice
* Passive feedforward summer, weights 1 : 2 : 1
* ---------------------------------------------------------------------------

.subckt summer XP XN V1P V1N V2P V2N VCMO UP UN PH1 PH1B PH1D PH1DB PH2 PH2B
+ PH2D PH2DB VDD VSS

* ---------------------------------------------------------------------------
* Capacitors
* ---------------------------------------------------------------------------
* One 500 fF unit for X and for v2, two for v1, so the weights are set by
* unit matching. The top plate (c0) faces U.
XCXP   UP   bxp   sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62
XC1P1  UP   bv1p  sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62
XC1P2  UP   bv1p  sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62
XC2P   UP   bv2p  sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62
XCXN   UN   bxn   sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62
XC1N1  UN   bv1n  sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62
XC1N2  UN   bv1n  sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62
XC2N   UN   bv2n  sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62

* ---------------------------------------------------------------------------
* Tracking
* ---------------------------------------------------------------------------
* The plates track whenever PH2D is low, so they are still driven while the
* comparators decide. Plates released at PH1D left U with under 0.1 pF to
* ground, where the tracking gates' charge and the comparator kickback moved
* U by some 50 mV. Plates follow X over 0.21 V to 1.41 V at slow_cold, near
* 6 kOhm worst case, a few nanoseconds on each 500 fF unit.
XM1n   XP   PH2DB bxp   VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM1p   XP   PH2D  bxp   VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2n   XN   PH2DB bxn   VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2p   XN   PH2D  bxn   VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM3n   V1P  PH2DB bv1p  VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM3p   V1P  PH2D  bv1p  VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4n   V1N  PH2DB bv1n  VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4p   V1N  PH2D  bv1n  VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM5n   V2P  PH2DB bv2p  VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM5p   V2P  PH2D  bv2p  VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM6n   V2N  PH2DB bv2n  VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6p   V2N  PH2D  bv2n  VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---------------------------------------------------------------------------
* Phase 2 plate reset
* ---------------------------------------------------------------------------
* The X plates are shorted P to N and left floating, so the input common mode
* never reaches U. The v1 and v2 plates go to VCMO, where the CMFB holds the
* OTA outputs. With every plate floating, U's common mode has no reset and
* walked from 0.5 V to 1.25 V in the first 14 clocks of a whole-circuit run;
* the VCMO plates give it a loop gain of 1/4 a clock.
XM7n   bxp  PH2D  bxn   VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM7p   bxp  PH2DB bxn   VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM8n   bv1p PH2D  VCMO  VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM8p   bv1p PH2DB VCMO  VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM9n   bv1n PH2D  VCMO  VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM9p   bv1n PH2DB VCMO  VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM12n  bv2p PH2D  VCMO  VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM12p  bv2p PH2DB VCMO  VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM13n  bv2n PH2D  VCMO  VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM13p  bv2n PH2DB VCMO  VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---------------------------------------------------------------------------
* Phase 2 sum node reset
* ---------------------------------------------------------------------------
* Reset on PH2, which opens before PH2D releases the plates into tracking and
* closes 3 ns after the strobe at tt. 3 / 6 um gives about 5 kOhm at
* slow_cold, so the 2 pF summer settles ten time constants within phase 2;
* the first 1 / 2 um gate reached 15 kOhm there.
XM10n  UP   PH2   VCMO  VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58  ps=6.58
XM10p  UP   PH2B  VCMO  VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM11n  UN   PH2   VCMO  VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58  ps=6.58
XM11p  UN   PH2B  VCMO  VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58

* ---------------------------------------------------------------------------
* Wire load estimate
* ---------------------------------------------------------------------------
* U runs along the seven comparators of the flash.
Cw_up   UP   VSS 10f
Cw_un   UN   VSS 10f
Cw_bxp  bxp  VSS 2f
Cw_bxn  bxn  VSS 2f
Cw_bv1p bv1p VSS 2f
Cw_bv1n bv1n VSS 2f
Cw_bv2p bv2p VSS 2f
Cw_bv2n bv2n VSS 2f

.ends summer
