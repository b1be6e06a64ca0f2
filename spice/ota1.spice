* ----------------------------------------------------------------------------
* ota1.spice
* First integrator OTA, folded cascode with SC-CMFB
* ----------------------------------------------------------------------------

* CMX is the CMFB output and CMC the sink gates. They are separate pins so
* that the loop bench can open the common-mode loop, and integrator1 joins
* them.
.subckt ota1 INP INN OUTP OUTN CMX CMC VCMO VBP VCP VCN VREF PH1 PH1B PH2 PH2B RST RSTB
+ VDD VSS

* ============================================================================
* Input stage
* ============================================================================

* Tail, 8 PMOS units of 2 uA (fast mode)
XMT1 TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT2 TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT3 TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT4 TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT5 TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT6 TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT7 TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT8 TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* lvt pair at VDD/4, 8 x 10/0.5 a side for gm and matching
XMIP1 FOLDN INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMIP2 FOLDN INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMIP3 FOLDN INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMIP4 FOLDN INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMIP5 FOLDN INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMIP6 FOLDN INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMIP7 FOLDN INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMIP8 FOLDN INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMIN1 FOLDP INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMIN2 FOLDP INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMIN3 FOLDP INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMIN4 FOLDP INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMIN5 FOLDP INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMIN6 FOLDP INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMIN7 FOLDP INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMIN8 FOLDP INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* ============================================================================
* Folding sinks and NMOS cascodes
* ============================================================================

* Sinks, four 4/9 units a side at 4 uA each, gates on CMC. At fixed
* current their input-referred flicker noise falls as 1/L^2, and the width
* keeps VDSAT low enough for the folding node's window at fast_hot.
XMSP1 FOLDP CMC VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=9 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSP2 FOLDP CMC VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=9 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSP3 FOLDP CMC VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=9 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSP4 FOLDP CMC VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=9 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSN1 FOLDN CMC VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=9 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSN2 FOLDN CMC VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=9 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSN3 FOLDN CMC VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=9 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSN4 FOLDN CMC VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=9 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Cascodes, 8 uA a side at 1 uA/um, L = 1 for output resistance
XMCNP OUTP VCN FOLDP VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMCNN OUTN VCN FOLDN VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ============================================================================
* PMOS cascode loads
* ============================================================================

* Loads, eight stacks of two 4/1 units a side. A stack is a 4/2 device at
* 1 uA on the bias line's 4/1 units, so the side still carries 8 uA with a
* quarter of the flicker noise power of four single units.
XMLP1A LP1A VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLP1B SRCP VBP LP1A VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLP2A LP2A VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLP2B SRCP VBP LP2A VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLP3A LP3A VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLP3B SRCP VBP LP3A VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLP4A LP4A VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLP4B SRCP VBP LP4A VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLP5A LP5A VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLP5B SRCP VBP LP5A VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLP6A LP6A VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLP6B SRCP VBP LP6A VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLP7A LP7A VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLP7B SRCP VBP LP7A VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLP8A LP8A VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLP8B SRCP VBP LP8A VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLN1A LN1A VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLN1B SRCN VBP LN1A VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLN2A LN2A VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLN2B SRCN VBP LN2A VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLN3A LN3A VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLN3B SRCN VBP LN3A VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLN4A LN4A VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLN4B SRCN VBP LN4A VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLN5A LN5A VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLN5B SRCN VBP LN5A VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLN6A LN6A VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLN6B SRCN VBP LN6A VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLN7A LN7A VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLN7B SRCN VBP LN7A VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLN8A LN8A VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLN8B SRCN VBP LN8A VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* lvt cascodes at 0.5 uA/um, so that VDS stays small at the top of the swing
XMCPP OUTP VCP SRCP VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMCPN OUTN VCP SRCN VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* ============================================================================
* Switched-capacitor common-mode feedback
* ============================================================================

* Sense caps, small because each one loads an output and so slows the
* differential loop
XCCP1 OUTP CMX sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCCN1 OUTN CMX sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* Refresh caps, one 250 fF unit a side, large against the sense caps so
* that each refresh moves CMC and its 1.6 pF of sink gates a long way. They
* are charged to VCMO - VREF on phase 2 and placed across the sense caps on
* phase 1.
XCSP RFP RBP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSN RFN RBN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* Phase 1 switches, small because each refresh moves only a few mV
XS1AN OUTP PH1  RFP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1AP OUTP PH1B RFP VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1BN CMX  PH1  RBP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1BP CMX  PH1B RBP VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1CN OUTN PH1  RFN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1CP OUTN PH1B RFN VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1DN CMX  PH1  RBN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1DP CMX  PH1B RBN VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Phase 2 switches
XS2AN VCMO PH2  RFP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2AP VCMO PH2B RFP VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2BN VREF PH2  RBP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2BP VREF PH2B RBP VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2CN VCMO PH2  RFN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2CP VCMO PH2B RFN VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2DN VREF PH2  RBN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2DP VREF PH2B RBN VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Reset holds CMX at VREF, its level when the outputs sit at VCMO, so that
* the sense caps leave reset charged to their balance and the sinks do not
* drag the outputs and VCMO at the operating point
XRMN CMX  RST  VREF VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRMP CMX  RSTB VREF VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends ota1
