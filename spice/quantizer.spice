* ---------------------------------------------------------------------------
* quantizer.spice
* Summer, threshold string and seven-comparator flash
* ---------------------------------------------------------------------------

.subckt quantizer XP XN V1P V1N V2P V2N VCMO VREFP VREFN VBN
+ STROBE RST T1 T2 T3 T4 T5 T6 T7 PH1 PH1B PH1D PH1DB PH2 PH2B PH2D PH2DB VDD VSS

XSUM XP XN V1P V1N V2P V2N VCMO UP UN PH1 PH1B PH1D PH1DB PH2 PH2B PH2D PH2DB
+ VDD VSS summer

XREF VREFP VREFN R11 R12 R13 R14 R15 R16 R17 VSS threshold_string

* Comparator j trips at (j - 4)/14 V across X / 4
XC1 UP UN R11 R17 VBN STROBE RST T1 VDD VSS comparator
XC2 UP UN R12 R16 VBN STROBE RST T2 VDD VSS comparator
XC3 UP UN R13 R15 VBN STROBE RST T3 VDD VSS comparator
XC4 UP UN R14 R14 VBN STROBE RST T4 VDD VSS comparator
XC5 UP UN R15 R13 VBN STROBE RST T5 VDD VSS comparator
XC6 UP UN R16 R12 VBN STROBE RST T6 VDD VSS comparator
XC7 UP UN R17 R11 VBN STROBE RST T7 VDD VSS comparator

.ends quantizer
