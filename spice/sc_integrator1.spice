* ---------------------------------------------------------------------------
* sc_integrator1.spice
* First integrator switches and capacitor array
* ---------------------------------------------------------------------------
* Cs1 and Ci1 are four 250 fF units each per side, so that the array can be
* interdigitated. The P input is sampled on the capacitor that feeds OTA_INN,
* which makes OTA_OUTP - OTA_OUTN integrate (input - DAC) with a plus sign.
* The phase-2 bottom-plate switches are the DAC switches, outside this cell.

.subckt sc_integrator1 INP INN DACP DACN VCMI VCMO OTA_INP OTA_INN OTA_OUTP OTA_OUTN
+ PH1 PH1B PH1D PH1DB PH2 PH2B RST RSTB HOLD HOLDB VDD VSS

* ---------------------------------------------------------------------------
* Input sampling, bottom plates
* ---------------------------------------------------------------------------
* 4 / 12 um lvt gate: 2.2 kOhm worst at 0.8 V, ss, 1.62 V, -40 C, so with
* the 1 kOhm source Cs1 settles in under 6 ns
XSIPN INP PH1D  DACP VSS sky130_fd_pr__nfet_01v8_lvt w=4  l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58
XSIPP INP PH1DB DACP VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
XSINN INN PH1D  DACN VSS sky130_fd_pr__nfet_01v8_lvt w=4  l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58
XSINP INN PH1DB DACN VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58

* ---------------------------------------------------------------------------
* Sampling capacitors Cs1
* ---------------------------------------------------------------------------
XCSP1 TOPP DACP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSP2 TOPP DACP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSP3 TOPP DACP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSP4 TOPP DACP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSN1 TOPN DACN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSN2 TOPN DACN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSN3 TOPN DACN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSN4 TOPN DACN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* ---------------------------------------------------------------------------
* Top plates to VCMI on phase 1
* ---------------------------------------------------------------------------
* Nodes near 0.45 V, where the n device carries the gate: 2 / 2 um gives
* about 0.5 kOhm at slow_cold
XSTPN TOPP PH1  VCMI VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSTPP TOPP PH1B VCMI VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSTNN TOPN PH1  VCMI VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSTNP TOPN PH1B VCMI VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------------------------------------------------------------------
* Top plates to the OTA on phase 2
* ---------------------------------------------------------------------------
* Same size as the phase-1 top-plate gates, so their charge injection
* matches
XSVPN TOPP PH2  OTA_INN VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSVPP TOPP PH2B OTA_INN VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSVNN TOPN PH2  OTA_INP VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSVNP TOPN PH2B OTA_INP VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------------------------------------------------------------------
* Integrating capacitors Ci1
* ---------------------------------------------------------------------------
XCIP1 OTA_INN OTA_OUTP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP2 OTA_INN OTA_OUTP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP3 OTA_INN OTA_OUTP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP4 OTA_INN OTA_OUTP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN1 OTA_INP OTA_OUTN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN2 OTA_INP OTA_OUTN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN3 OTA_INP OTA_OUTN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN4 OTA_INP OTA_OUTN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* ---------------------------------------------------------------------------
* Reset and hold
* ---------------------------------------------------------------------------
* RST clamps each output to VCMO. HOLD shorts the outputs and the inputs
* between the sides and clamps the inputs to VCMI. HOLD is released two
* clocks after RST, so that the CMFB settles the output common mode while
* the differential state is still held. The OTA drives against none of
* these switches, because its differential input is shorted and its CMFB
* aims at VCMO.

* Loop hold, shorts between the sides
XROUN OTA_OUTP HOLD  OTA_OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58
XROUP OTA_OUTP HOLDB OTA_OUTN VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRINN OTA_INP  HOLD  OTA_INN  VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58
XRINP OTA_INP  HOLDB OTA_INN  VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58  ps=4.58

* Loop hold, input clamps
* Inputs near 0.45 V, where the n device carries the gate
XRIPN OTA_INP  HOLD  VCMI     VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
XRIPP OTA_INP  HOLDB VCMI     VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58  ps=2.58
XRINN2 OTA_INN HOLD  VCMI     VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
XRINP2 OTA_INN HOLDB VCMI     VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58  ps=2.58

* Common-mode reset, one clamp a side so that both sides carry the same
* junctions
XRCPN OTA_OUTP RST   VCMO     VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
XRCPP OTA_OUTP RSTB  VCMO     VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58  ps=4.58
XRCNN OTA_OUTN RST   VCMO     VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
XRCNP OTA_OUTN RSTB  VCMO     VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58  ps=4.58

.ends sc_integrator1
