* ---------------------------------------------------------------------------
* integrator1.spice
* First integrator: ota1 and its switched capacitors
* ---------------------------------------------------------------------------

.subckt integrator1 INP INN DACP DACN VCMI VCMO OUTP OUTN VBP VCP VCN VREF
+ PH1 PH1B PH1D PH1DB PH2 PH2B RST RSTB HOLD HOLDB VDD VSS
XSC  INP INN DACP DACN VCMI VCMO SUMP SUMN OUTP OUTN PH1 PH1B PH1D PH1DB PH2 PH2B RST RSTB
+ HOLD HOLDB VDD VSS sc_integrator1
* CMFB output strapped to the sink gates
XOTA SUMP SUMN OUTP OUTN CMC CMC VCMO VBP VCP VCN VREF PH1 PH1B PH2 PH2B RST RSTB VDD VSS ota1
.ends integrator1
