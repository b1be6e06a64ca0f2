* ---------------------------------------------------------------------------
* integrator2.spice
* Second integrator: ota2 and its switched capacitors
* ---------------------------------------------------------------------------

.subckt integrator2 V1P V1N VCMI VCMO OUTP OUTN VBP VCP VCN VBN
+ PH1 PH1B PH1D PH1DB PH2 PH2B PH2D PH2DB RST RSTB HOLD HOLDB VDD VSS
XSC  V1P V1N VCMI VCMO SUMP SUMN OUTP OUTN PH1 PH1B PH1D PH1DB PH2 PH2B PH2D PH2DB RST RSTB HOLD HOLDB
+ VDD VSS sc_integrator2
XOTA SUMP SUMN OUTP OUTN VCMO VBP VCP VCN VBN PH1 PH1B PH2 PH2B RST RSTB VDD VSS ota2
.ends integrator2
