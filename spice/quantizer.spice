* ---------------------------------------------------------------------------
* quantizer.spice
* Summer and seven-comparator flash
* ---------------------------------------------------------------------------

.subckt quantizer XP XN V1P V1N V2P V2N VCMO N11 N12 N13 N14 N15 N16 N17 VBN
+ STROBE T1 T2 T3 T4 T5 T6 T7 PH1 PH1B PH1D PH1DB PH2 PH2B PH2D PH2DB VDD VSS

XSUM XP XN V1P V1N V2P V2N VCMO UP UN PH1 PH1B PH1D PH1DB PH2 PH2B PH2D PH2DB
+ VDD VSS summer

* Comparator j trips at (j - 4)/14 V across U
XC1 UP UN N11 N17 VBN STROBE T1 VDD VSS comparator
XC2 UP UN N12 N16 VBN STROBE T2 VDD VSS comparator
XC3 UP UN N13 N15 VBN STROBE T3 VDD VSS comparator
XC4 UP UN N14 N14 VBN STROBE T4 VDD VSS comparator
XC5 UP UN N15 N13 VBN STROBE T5 VDD VSS comparator
XC6 UP UN N16 N12 VBN STROBE T6 VDD VSS comparator
XC7 UP UN N17 N11 VBN STROBE T7 VDD VSS comparator

.ends quantizer
