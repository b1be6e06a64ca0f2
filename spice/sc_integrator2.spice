* ---------------------------------------------------------------------------
* sc_integrator2.spice
* Second integrator switches and capacitors
* ---------------------------------------------------------------------------
* On phase 2 the bottom plates are shorted P to N, so each side moves by half
* of v1 and the differential charge is Cs2 times v1 with no common-mode step.

.subckt sc_integrator2 V1P V1N VCMI VCMO OTA_INP OTA_INN OTA_OUTP OTA_OUTN
+ PH1 PH1B PH1D PH1DB PH2 PH2B PH2D PH2DB RST RSTB HOLD HOLDB VDD VSS

* ---------------------------------------------------------------------------
* Sampling v1, bottom plates
* ---------------------------------------------------------------------------
* v1 sits at VCMO +- 0.2 V, the worst range for a gate at 1.62 V: 2 / 6 um
* gives about 5 kOhm and a 1.5 ns time constant on 250 fF
XSIPN V1P PH1D  BOTP VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58
XSIPP V1P PH1DB BOTP VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XSINN V1N PH1D  BOTN VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58
XSINP V1N PH1DB BOTN VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58

* ---------------------------------------------------------------------------
* Bottom plates shorted on phase 2
* ---------------------------------------------------------------------------
XSSN BOTP PH2D  BOTN VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58
XSSP BOTP PH2DB BOTN VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58

* ---------------------------------------------------------------------------
* Capacitors, one 250 fF unit each
* ---------------------------------------------------------------------------
XCSP TOPP    BOTP     sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSN TOPN    BOTN     sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP OTA_INN OTA_OUTP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN OTA_INP OTA_OUTN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* ---------------------------------------------------------------------------
* Top-plate switches
* ---------------------------------------------------------------------------
XSTPN TOPP PH1  VCMI    VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSTPP TOPP PH1B VCMI    VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSTNN TOPN PH1  VCMI    VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSTNP TOPN PH1B VCMI    VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSVPN TOPP PH2  OTA_INN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSVPP TOPP PH2B OTA_INN VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSVNN TOPN PH2  OTA_INP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSVNP TOPN PH2B OTA_INP VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------------------------------------------------------------------------
* Reset
* ---------------------------------------------------------------------------
* HOLD keeps the differential state at zero, outputs and inputs shorted P to
* N and inputs at VCMI. RST clamps the outputs to VCMO and is released two
* clocks earlier, so the CMFB settles the common mode while the loop is held.
XROUN OTA_OUTP HOLD  OTA_OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58
XROUP OTA_OUTP HOLDB OTA_OUTN VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRINN OTA_INP  HOLD  OTA_INN  VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
XRINP OTA_INP  HOLDB OTA_INN  VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58  ps=2.58
XRIPN OTA_INP  HOLD  VCMI     VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
XRIPP OTA_INP  HOLDB VCMI     VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58  ps=2.58
XRINN2 OTA_INN HOLD  VCMI     VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
XRINP2 OTA_INN HOLDB VCMI     VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58  ps=2.58

* Common-mode clamps, one a side
XRCPN OTA_OUTP RST   VCMO     VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
XRCPP OTA_OUTP RSTB  VCMO     VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58  ps=4.58
XRCNN OTA_OUTN RST   VCMO     VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
XRCNP OTA_OUTN RSTB  VCMO     VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58  ps=4.58

* ---------------------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------------------
CWBP BOTP    VSS 10f
CWBN BOTN    VSS 10f
CWTP TOPP    VSS 5f
CWTN TOPN    VSS 5f
CWIP OTA_INP VSS 6f
CWIN OTA_INN VSS 6f

.ends sc_integrator2
