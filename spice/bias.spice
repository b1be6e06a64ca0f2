* ----------------------------------------------------------------------------
* bias.spice
* OTA bias lines from the 10 uA master current
* ----------------------------------------------------------------------------

.subckt bias IBIAS LP VBP VCP VCN VBN VDD VSS

* ============================================================================
* Mode select
* ============================================================================

XMLPN LPB LP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLPP LPB LP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ============================================================================
* Master mirror
* ============================================================================

* 2 uA/um in fast mode, same density as every NMOS mirror below
XMM0 IBIAS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* Three more units join in low-power mode, so the master is 4W and every
* mirrored current drops to a quarter. Their gates are switched, not their
* drains, to keep the drain voltage of all four units equal.
XMM1 IBIAS GLP VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMM2 IBIAS GLP VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMM3 IBIAS GLP VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

XMSN VBN LP  GLP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSP VBN LPB GLP VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSG GLP LPB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Gate line filter (no DC current, so no drop)
XRBN IBIAS VBN VSS sky130_fd_pr__res_high_po w=0.35 l=20
XCBN VBN VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* ============================================================================
* PMOS cascode line VCP, 4 uA
* ============================================================================

XMN1 VCP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Self-cascode: the triode device sets the headroom of the OTA PMOS sources,
* the diode matches the density of the OTA PMOS cascodes (1 uA/um)
XMP1T PCS VCP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP1D VCP VCP PCS VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

XCCP VCP VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* ============================================================================
* PMOS source line VBP, 4 uA
* ============================================================================

XMN2 VBP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Low-voltage cascode diode: two OTA PMOS units (W=4 L=1 at 2 uA each)
* under a cascode at VCP, so the source device sees the drain voltage it
* sees in the OTA
XMP2A PBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2B PBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2C VBP VCP PBP VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

XCBP VBP VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* ============================================================================
* NMOS cascode line VCN, 4 uA
* ============================================================================

XMP3A PCN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP3B PCN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP3C VCN VCP PCN VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Self-cascode: diode at the OTA NMOS cascode density (1 uA/um), triode
* device sets the folding node. At ff, 1.62 V and 125 C the node must lie
* between the VDSAT of ota1's long sinks (0.30 V) and the drain limit of
* its input pairs (0.43 V at VCMI). L = 5 puts it at 0.35 V, nearer the
* sinks, because near their limit the eight pair fingers load the node far
* more than the sinks do.
XMN3D VCN VCN NCS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN3T NCS VCN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58

XCCN VCN VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10

.ends bias
