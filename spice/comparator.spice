* ---------------------------------------------------------------------------
* comparator.spice
* Preamplified StrongARM comparator with NOR latch
* ---------------------------------------------------------------------------

.subckt comparator INP INN REFP REFN VBN STROBE RST T VDD VSS

* ---------------------------------------------------------------------------
* Preamplifier tails
* ---------------------------------------------------------------------------
* Same device and length as the bias master, 1 uA each in fast mode and a
* quarter in low-power mode
XMTA  source_a VBN  VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1
+ ad=0.15 as=0.15 pd=1.6 ps=1.6
XMTB  source_b VBN  VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1
+ ad=0.15 as=0.15 pd=1.6 ps=1.6

* ---------------------------------------------------------------------------
* Preamplifier input pairs
* ---------------------------------------------------------------------------
* Each pair sets one U input against the matching reference input, so both
* pairs are balanced at the trip point whatever the threshold, and the
* scale does not rest on the pairs' linear range. A pair on U and a pair on
* the taps would each sit 214 mV off balance at the outer thresholds, where
* these weak-inversion pairs are fully switched.
* 6 / 2 um for about 1.6 mV of threshold sigma a device.
XMA1  preamp_a INP  source_a VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=2
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
XMA2  preamp_b REFP source_a VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=2
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
XMB1  preamp_b INN  source_b VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=2
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
XMB2  preamp_a REFN source_b VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=2
+ ad=1.74 as=1.74 pd=12.58 ps=12.58

* ---------------------------------------------------------------------------
* Preamplifier loads
* ---------------------------------------------------------------------------
* Diodes with cross-coupled devices of half their W/L, which cut the
* differential conductance to a third and give a gain of 4 to 5 in fast
* mode. Loads of 2 / 8 um matched better but were still 28 mV of U from
* their final level at the end of phase 1.
XMLA  preamp_a preamp_a VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLB  preamp_b preamp_b VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMXA  preamp_a preamp_b VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=4
+ ad=0.15 as=0.15 pd=1.6 ps=1.6
XMXB  preamp_b preamp_a VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=4
+ ad=0.15 as=0.15 pd=1.6 ps=1.6

* ---------------------------------------------------------------------------
* StrongARM tail
* ---------------------------------------------------------------------------
XMT   tail  STROBE VSS  VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---------------------------------------------------------------------------
* StrongARM input pair
* ---------------------------------------------------------------------------
* preamp_b rises with INP, so side A wins when
* V(INP) - V(INN) > V(REFP) - V(REFN).
XM1   diffa preamp_b tail VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2   diffb preamp_a tail VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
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
Cw_outa     outa     VSS 2f
Cw_outb     outb     VSS 2f
Cw_diffa    diffa    VSS 1f
Cw_diffb    diffb    VSS 1f
Cw_preamp_a preamp_a VSS 1f
Cw_preamp_b preamp_b VSS 1f

* ---------------------------------------------------------------------------
* Isolation inverters
* ---------------------------------------------------------------------------
* A latch gate hung on outa or outb loads it by an amount that depends on
* the stored state, which fed the last decision back as hysteresis. Each
* output therefore sees one inverter, whose own output stays low through
* the precharge and the early regeneration whatever the latch holds. Sized
* as the input stage of buf_1, the load that the offset was designed with.
XIAN  set   outa   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
+ ad=0.151 as=0.151 pd=1.62 ps=1.62
XIAP  set   outa   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
+ ad=0.229 as=0.229 pd=2.16 ps=2.16
XIBN  clear outb   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
+ ad=0.151 as=0.151 pd=1.62 ps=1.62
XIBP  clear outb   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
+ ad=0.229 as=0.229 pd=2.16 ps=2.16

* ---------------------------------------------------------------------------
* NOR set-reset latch
* ---------------------------------------------------------------------------
* T = NOR(clear, RST, hold_b) and hold_b = NOR(set, T). Both inverter
* outputs are low during precharge, so the latch keeps the last decision.
* RST forces T low whatever the StrongARM decides, and nothing fights it.
* hold_b drives only one gate pair, so its NOR is small.
XHN1  hold_b set    VSS  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XHN2  hold_b T      VSS  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XHP1  hold_p set    VDD  VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XHP2  hold_b T      hold_p VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* T drives the tap decoder. The pull-up stack of three is 2 um a device,
* about the strength of inv_1. hold_b sits next to T, because the other two
* gates are static by the time it falls.
XTN1  T     clear   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
+ ad=0.189 as=0.189 pd=1.88 ps=1.88
XTN2  T     RST     VSS  VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
+ ad=0.189 as=0.189 pd=1.88 ps=1.88
XTN3  T     hold_b  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
+ ad=0.189 as=0.189 pd=1.88 ps=1.88
XTP1  out_p1 clear  VDD  VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XTP2  out_p2 RST    out_p1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XTP3  T     hold_b  out_p2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* Wire load estimate
Cw_set      set      VSS 0.5f
Cw_clear    clear    VSS 0.5f
Cw_hold_b   hold_b   VSS 0.5f
Cw_t        T        VSS 1f

.ends comparator
