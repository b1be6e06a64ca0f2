* ---------------------------------------------------------------------------
* agrelta.spice
* Agrelta modulator top cell
* ---------------------------------------------------------------------------

.subckt agrelta INP INN VREFP VREFN IBIAS CLK LP RST_N DOUT0 DOUT1 DOUT2 VDD VSS

* ---------------------------------------------------------------------------
* Clocks, reset and bias
* ---------------------------------------------------------------------------
XCLK CLK PH1 PH1B PH1D PH1DB PH2 PH2B PH2D PH2DB STROBE VDD VSS clock_gen

XRST RST_SYNC_N HOLD_SYNC_N RST RSTB HOLD HOLDB VDD VSS reset_driver

XBIAS IBIAS LP VBP VCP VCN VBN VDD VSS bias
XCMR  VBP VCP VREF1 VDD VSS cmfb_reference
XREF  VCMO VCMI VDD VSS refgen

* ---------------------------------------------------------------------------
* Loop filter
* ---------------------------------------------------------------------------
XINT1 INP INN DACP DACN VCMI VCMO V1P V1N VBP VCP VCN VREF1
+ PH1 PH1B PH1D PH1DB PH2 PH2B RST RSTB HOLD HOLDB VDD VSS integrator1
XINT2 V1P V1N VCMI VCMO V2P V2N VBP VCP VCN VBN
+ PH1 PH1B PH1D PH1DB PH2 PH2B PH2D PH2DB RST RSTB HOLD HOLDB VDD VSS integrator2

* ---------------------------------------------------------------------------
* Quantizer and feedback
* ---------------------------------------------------------------------------
XQ INP INN V1P V1N V2P V2N VCMO VREFP VREFN VBN STROBE HOLD
+ T1 T2 T3 T4 T5 T6 T7 PH1 PH1B PH1D PH1DB PH2 PH2B PH2D PH2DB VDD VSS quantizer

XLAD VREFP VREFN N4 N8 N11 N12 N13 N14 N15 N16 N17 N20 N24 VSS ladder

XDEC T1 T2 T3 T4 T5 T6 T7 CLK RST_N SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7
+ DOUT0 DOUT1 DOUT2 RST_SYNC_N HOLD_SYNC_N VDD VSS tap_decoder

XDAC VREFN N4 N8 N12 N16 N20 N24 VREFP SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7
+ PH2D DACP DACN VDD VSS dac_switches

.ends agrelta
