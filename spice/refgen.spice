* ---------------------------------------------------------------------------
* refgen.spice
* Common-mode references VCMO and VCMI
* ---------------------------------------------------------------------------

.subckt refgen VCMO VCMI VDD VSS

* Divider, four equal legs
* Each leg is two 0.35 um res_high_po segments in series, about 45 kOhm each,
* so about 5 uA flows at 1.8 V.
XRT1 VDD  top1 VSS sky130_fd_pr__res_high_po w=0.35 l=46
XRT2 top1 top2 VSS sky130_fd_pr__res_high_po w=0.35 l=46
XRT3 top2 mid1 VSS sky130_fd_pr__res_high_po w=0.35 l=46
XRT4 mid1 VCMO VSS sky130_fd_pr__res_high_po w=0.35 l=46
XRB1 VCMO mid2 VSS sky130_fd_pr__res_high_po w=0.35 l=46
XRB2 mid2 VCMI VSS sky130_fd_pr__res_high_po w=0.35 l=46
XRB3 VCMI bot1 VSS sky130_fd_pr__res_high_po w=0.35 l=46
XRB4 bot1 VSS  VSS sky130_fd_pr__res_high_po w=0.35 l=46

* Decoupling
* 4 pF on each output holds the per-clock charge of the switched loads
* below 1 mV, and the divider recovers it within one fast-mode clock.
XCO1 VCMO VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCO2 VCMO VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCO3 VCMO VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCO4 VCMO VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCI1 VCMI VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCI2 VCMI VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCI3 VCMI VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCI4 VCMI VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

.ends refgen
