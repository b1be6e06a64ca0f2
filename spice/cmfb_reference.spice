* ----------------------------------------------------------------------------
* cmfb_reference.spice
* First OTA's CMFB refresh reference, a sink replica
* ----------------------------------------------------------------------------

* The refresh capacitors set CMC to this level. A diode-connected sink unit
* at the sink unit's current puts it where the long sinks carry their
* nominal current at every corner, which VBN (a short device) does not.
.subckt cmfb_reference VBP VCP VREF VDD VSS

* Feed, 4 uA from two 4/1 units on VBP under a cascode, as in the bias lines
XMPA PFD VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPB PFD VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPC VREF VCP PFD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Replica of one sink unit at its 4 uA
XMR VREF VREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=9 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Decoupling
XCRF VREF VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10

.ends cmfb_reference
