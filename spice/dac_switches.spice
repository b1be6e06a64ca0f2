* ---------------------------------------------------------------------------
* dac_switches.spice
* Ladder tap switches onto the first integrator plates
* ---------------------------------------------------------------------------

.subckt dac_switches L0 L4 L8 L12 L16 L20 L24 L28 SEL0 SEL1 SEL2 SEL3 SEL4 SEL5
+ SEL6 SEL7 PH2D DACP DACN VDD VSS

* ---------------------------------------------------------------------------
* Enables
* ---------------------------------------------------------------------------
* One NAND per code gates the select with PH2D, so a select that changes
* while PH2D is low never reaches the plates.
XG0  SEL0 PH2D VSS VSS VDD VDD enb0 sky130_fd_sc_hd__nand2_1
XI0  enb0      VSS VSS VDD VDD en0  sky130_fd_sc_hd__inv_2
XG1  SEL1 PH2D VSS VSS VDD VDD enb1 sky130_fd_sc_hd__nand2_1
XI1  enb1      VSS VSS VDD VDD en1  sky130_fd_sc_hd__inv_2
XG2  SEL2 PH2D VSS VSS VDD VDD enb2 sky130_fd_sc_hd__nand2_1
XI2  enb2      VSS VSS VDD VDD en2  sky130_fd_sc_hd__inv_2
XG3  SEL3 PH2D VSS VSS VDD VDD enb3 sky130_fd_sc_hd__nand2_1
XI3  enb3      VSS VSS VDD VDD en3  sky130_fd_sc_hd__inv_2
XG4  SEL4 PH2D VSS VSS VDD VDD enb4 sky130_fd_sc_hd__nand2_1
XI4  enb4      VSS VSS VDD VDD en4  sky130_fd_sc_hd__inv_2
XG5  SEL5 PH2D VSS VSS VDD VDD enb5 sky130_fd_sc_hd__nand2_1
XI5  enb5      VSS VSS VDD VDD en5  sky130_fd_sc_hd__inv_2
XG6  SEL6 PH2D VSS VSS VDD VDD enb6 sky130_fd_sc_hd__nand2_1
XI6  enb6      VSS VSS VDD VDD en6  sky130_fd_sc_hd__inv_2
XG7  SEL7 PH2D VSS VSS VDD VDD enb7 sky130_fd_sc_hd__nand2_1
XI7  enb7      VSS VSS VDD VDD en7  sky130_fd_sc_hd__inv_2

* Wire load estimate
Cw_en0  en0  VSS 3f
Cw_enb0 enb0 VSS 3f
Cw_en1  en1  VSS 3f
Cw_enb1 enb1 VSS 3f
Cw_en2  en2  VSS 3f
Cw_enb2 enb2 VSS 3f
Cw_en3  en3  VSS 3f
Cw_enb3 enb3 VSS 3f
Cw_en4  en4  VSS 3f
Cw_enb4 enb4 VSS 3f
Cw_en5  en5  VSS 3f
Cw_enb5 enb5 VSS 3f
Cw_en6  en6  VSS 3f
Cw_enb6 enb6 VSS 3f
Cw_en7  en7  VSS 3f
Cw_enb7 enb7 VSS 3f

* ---------------------------------------------------------------------------
* Transmission gates
* ---------------------------------------------------------------------------
* 8 / 24 um lvt gate: 0.98 kOhm worst, at mid-rail, ss, 1.62 V, -40 C
* Code k puts node 4k on DACP and node 28 - 4k on DACN.
XNP0 L0   en0  DACP VSS sky130_fd_pr__nfet_01v8_lvt w=8  l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPP0 L0   enb0 DACP VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58
XNN0 L28  en0  DACN VSS sky130_fd_pr__nfet_01v8_lvt w=8  l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPN0 L28  enb0 DACN VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58

XNP1 L4   en1  DACP VSS sky130_fd_pr__nfet_01v8_lvt w=8  l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPP1 L4   enb1 DACP VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58
XNN1 L24  en1  DACN VSS sky130_fd_pr__nfet_01v8_lvt w=8  l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPN1 L24  enb1 DACN VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58

XNP2 L8   en2  DACP VSS sky130_fd_pr__nfet_01v8_lvt w=8  l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPP2 L8   enb2 DACP VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58
XNN2 L20  en2  DACN VSS sky130_fd_pr__nfet_01v8_lvt w=8  l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPN2 L20  enb2 DACN VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58

XNP3 L12  en3  DACP VSS sky130_fd_pr__nfet_01v8_lvt w=8  l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPP3 L12  enb3 DACP VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58
XNN3 L16  en3  DACN VSS sky130_fd_pr__nfet_01v8_lvt w=8  l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPN3 L16  enb3 DACN VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58

XNP4 L16  en4  DACP VSS sky130_fd_pr__nfet_01v8_lvt w=8  l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPP4 L16  enb4 DACP VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58
XNN4 L12  en4  DACN VSS sky130_fd_pr__nfet_01v8_lvt w=8  l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPN4 L12  enb4 DACN VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58

XNP5 L20  en5  DACP VSS sky130_fd_pr__nfet_01v8_lvt w=8  l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPP5 L20  enb5 DACP VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58
XNN5 L8   en5  DACN VSS sky130_fd_pr__nfet_01v8_lvt w=8  l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPN5 L8   enb5 DACN VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58

XNP6 L24  en6  DACP VSS sky130_fd_pr__nfet_01v8_lvt w=8  l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPP6 L24  enb6 DACP VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58
XNN6 L4   en6  DACN VSS sky130_fd_pr__nfet_01v8_lvt w=8  l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPN6 L4   enb6 DACN VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58

XNP7 L28  en7  DACP VSS sky130_fd_pr__nfet_01v8_lvt w=8  l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPP7 L28  enb7 DACP VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58
XNN7 L0   en7  DACN VSS sky130_fd_pr__nfet_01v8_lvt w=8  l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPN7 L0   enb7 DACN VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58

* Wire load estimate
Cw_dacp DACP VSS 15f
Cw_dacn DACN VSS 15f

.ends dac_switches
