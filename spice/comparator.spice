* ---------------------------------------------------------------------------
* comparator.spice
* StrongARM comparator with reference pair and NAND latch
* ---------------------------------------------------------------------------

.subckt comparator INP INN REFP REFN STROBE T VDD VSS

* ---------------------------------------------------------------------------
* Tail
* ---------------------------------------------------------------------------
XMT   tail  STROBE VSS  VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---------------------------------------------------------------------------
* Input pairs
* ---------------------------------------------------------------------------
* INP and REFN pull on side A, INN and REFP on side B, so side A wins when
* V(INP) - V(INN) > V(REFP) - V(REFN). Both pairs are the same size because
* their gm ratio sets the threshold scale.
XM1   diffa INP    tail VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.6
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2   diffb INN    tail VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.6
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XM3   diffa REFN   tail VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.6
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4   diffb REFP   tail VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.6
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------------------------------------------------------------------
* Regenerative latch
* ---------------------------------------------------------------------------
XM5   outa  outb   diffa VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.3
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6   outb  outa   diffb VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.3
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* Low-threshold PMOS because the standard device is near 1.1 V at ss, -40 C
XM7   outa  outb   VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XM8   outb  outa   VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------------------------------------------------------------------
* Precharge
* ---------------------------------------------------------------------------
XM9   outa  STROBE VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XM10  outb  STROBE VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XM11  diffa STROBE VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XM12  diffb STROBE VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* Wire load estimate
Cw_outa  outa  VSS 2f
Cw_outb  outb  VSS 2f
Cw_diffa diffa VSS 1f
Cw_diffb diffb VSS 1f

* ---------------------------------------------------------------------------
* Set-reset latch and output
* ---------------------------------------------------------------------------
* Buffers isolate the latch. A NAND input loads its node by an amount that
* depends on the other input, which fed the last decision back as about
* 5 mV of hysteresis.
Xbufa  outa             VSS VSS VDD VDD set_b   sky130_fd_sc_hd__buf_1
Xbufb  outb             VSS VSS VDD VDD reset_b sky130_fd_sc_hd__buf_1
Xset   set_b   latch_b  VSS VSS VDD VDD latch   sky130_fd_sc_hd__nand2_1
Xreset reset_b latch    VSS VSS VDD VDD latch_b sky130_fd_sc_hd__nand2_1
Xout   latch_b      VSS VSS VDD VDD T       sky130_fd_sc_hd__inv_1

.ends comparator
