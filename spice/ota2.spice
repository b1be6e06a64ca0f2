* ----------------------------------------------------------------------------
* ota2.spice
* Second integrator OTA, folded cascode with SC-CMFB
* ----------------------------------------------------------------------------

* ============================================================================
* Top level
* ============================================================================
* Amplifier and CMFB are separate subcells, so that the loop testbench can
* open the common-mode loop at CMC.
.subckt ota2 INP INN OUTP OUTN VCMO VBP VCP VCN VBN PH1 PH1B PH2 PH2B RST RSTB VDD VSS
XAMP INP INN OUTP OUTN CMC VBP VCP VCN VDD VSS ota2_amplifier
XCMF OUTP OUTN CMC VCMO VBN PH1 PH1B PH2 PH2B RST RSTB VDD VSS ota2_cmfb
.ends ota2

* ============================================================================
* Amplifier
* ============================================================================
.subckt ota2_amplifier INP INN OUTP OUTN CMC VBP VCP VCN VDD VSS
* ----------------------------------------------------------------------------
* Input stage
* ----------------------------------------------------------------------------

* Tail, 3 PMOS units of 2 uA (fast mode)
XMT1 TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT2 TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT3 TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* lvt pair at VDD/4, 3 x 10/0.5 a side for gm and matching
XMIP1 FOLDN INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMIP2 FOLDN INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMIP3 FOLDN INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMIN1 FOLDP INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMIN2 FOLDP INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMIN3 FOLDP INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Wire load estimate
Cw_tail TAIL VSS 5f

* ----------------------------------------------------------------------------
* Folding sinks and NMOS cascodes
* ----------------------------------------------------------------------------

* Sinks at 2 uA/um, gate driven by the CMFB
XMSP1 FOLDP CMC VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMSN1 FOLDN CMC VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* Cascodes, 3 uA a side at 1 uA/um, L = 1 for output resistance
XMCNP OUTP VCN FOLDP VSS sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMCNN OUTN VCN FOLDN VSS sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* Wire load estimate
Cw_foldp FOLDP VSS 4f
Cw_foldn FOLDN VSS 4f

* ----------------------------------------------------------------------------
* PMOS cascode loads
* ----------------------------------------------------------------------------

* Loads, 3 uA a side, leaving 3 uA in each cascode
XMLP1 SRCP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMLN1 SRCN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* lvt cascodes at 0.5 uA/um, so that VDS stays small at the top of the swing
XMCPP OUTP VCP SRCP VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMCPN OUTN VCP SRCN VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* Wire load estimate
Cw_outp OUTP VSS 5f
Cw_outn OUTN VSS 5f

.ends ota2_amplifier

* ============================================================================
* Switched-capacitor common-mode feedback
* ============================================================================
.subckt ota2_cmfb OUTP OUTN CMC VCMO VBN PH1 PH1B PH2 PH2B RST RSTB VDD VSS
* Sense caps hold the control level through both phases
XCCP OUTP CMC sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCCN OUTN CMC sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* Refresh caps, charged to VCMO - VBN on phase 2 and placed across
* the sense caps on phase 1
XCSP RFP RBP sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XCSN RFN RBN sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5

* Phase 1 switches, small because each refresh moves only a few mV
XS1AN OUTP PH1 RFP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1AP OUTP PH1B RFP VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1BN CMC PH1 RBP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1BP CMC PH1B RBP VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1CN OUTN PH1 RFN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1CP OUTN PH1B RFN VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1DN CMC PH1 RBN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1DP CMC PH1B RBN VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Phase 2 switches
XS2AN VCMO PH2 RFP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2AP VCMO PH2B RFP VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2BN VBN PH2 RBP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2BP VBN PH2B RBP VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2CN VCMO PH2 RFN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2CP VCMO PH2B RFN VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2DN VBN PH2 RBN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2DP VBN PH2B RBN VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Reset holds CMC at VBN, its level when the outputs sit at VCMO
XRMN CMC  RST  VBN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRMP CMC  RSTB VBN VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Wire load estimate
Cw_cmc CMC VSS 3f

.ends ota2_cmfb
