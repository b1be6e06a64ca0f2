* ota1_noise: first OTA in-band input-referred noise on its integrator load

* ----------------------------------------------------------------------------
* ota1_noise.sp
* First OTA input-referred noise on its integrator load
* ----------------------------------------------------------------------------

.param lp   = 0
.param vcmo = {vdd/2}
.param vcmi = {vdd/4}

* ============================================================================
* Integrator and its loads
* ============================================================================
* Phase 2 stands, so that Cs1 and Ci1 load the OTA inputs as they do while
* it integrates. The noise input is a source in series with INP, so the
* output noise over the gain from that source is the OTA's input noise
* whatever the feedback network.

XOTA AINP SUMN OUTP OUTN CM CM VCMO VBP VCP VCN VREF PH1 PH1B PH2 PH2B RST RSTB VDD 0 ota1
VNIN AINP SUMP dc 0 ac 1
XSC  VXP VXN DACP DACN VCMI VCMO SUMP SUMN OUTP OUTN PH1 PH1B PH1 PH1B PH2 PH2B RST RSTB
+ HOLD HOLDB VDD 0 sc_integrator1
RXP  VCMO VXP 1k
RXN  VCMO VXN 1k

* DAC stand-in, a gate like the DAC switches on a fixed level
XDNP VRP PH2 DACP 0   sky130_fd_pr__nfet_01v8_lvt w=4  l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58
XDPP VRP PH2B DACP VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
XDNN VRN PH2 DACN 0   sky130_fd_pr__nfet_01v8_lvt w=4  l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58
XDPN VRN PH2B DACN VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
RRP  VCMO VRP 7k
RRN  VCMO VRN 7k

* Summer v1 plates, with the seven comparator inputs on U (about 11 fF each)
XSUM VSXP VSXN OUTP OUTN VS2P VS2N VCMO UP UN PH1 PH1B PH1 PH1B PH2 PH2B PH2 PH2B VDD 0
+ summer
RSXP VCMO VSXP 1k
RSXN VCMO VSXN 1k
RS2P VCMO VS2P 1k
RS2N VCMO VS2N 1k
CUP  UP 0 80f
CUN  UN 0 80f

* Cs2 of the second integrator, whose OTA nodes stand at their DC levels
XSC2 OUTP OUTN VCMI VCMO VCMI VCMI VCMO VCMO PH1 PH1B PH1 PH1B PH2 PH2B PH2 PH2B RST RSTB RST RSTB VDD 0
+ sc_integrator2

* ============================================================================
* Supplies, references and bias
* ============================================================================

VDD   VDD    0 {vdd}
VCMOS VCMO_S 0 {vcmo}
VCMIS VCMI_S 0 {vcmi}
RCMO  VCMO_S VCMO 1k
RCMI  VCMI_S VCMI 1k
CCMO  VCMO   0    4p
CCMI  VCMI   0    4p

IB    VDD    IBIAS 10u
VLP   LP     0     {lp*vdd}
XB    IBIAS  LP VBP VCP VCN VBN VDD 0 bias
XR    VBP VCP VREF VDD 0 cmfb_reference

* ============================================================================
* Static phases
* ============================================================================

VP1S  P1S  0 0
VP1BS P1BS 0 {vdd}
VP2S  P2S  0 {vdd}
VP2BS P2BS 0 0
VRSTS RSTS 0 0
VRSBS RSBS 0 {vdd}
VHLDS HLDS 0 0
VHLBS HLBS 0 {vdd}
RP1   P1S  PH1  100
RP1B  P1BS PH1B 100
RP2   P2S  PH2  100
RP2B  P2BS PH2B 100
RRST  RSTS RST  100
RRSB  RSBS RSTB 100
RHLD  HLDS HOLD  100
RHLB  HLBS HOLDB 100

* ============================================================================
* DC feedback and common-mode hold
* ============================================================================
* 1 TH keeps the LC resonance with the integrator capacitors near 0.2 Hz,
* far below the band, so that Ci1 alone closes the loop in band.

LFP  OUTP FP 1e12
VFP  FP   SUMN {vcmo - vcmi}
LFN  OUTN FN 1e12
VFN  FN   SUMP {vcmo - vcmi}

* The source drives CM where the refresh capacitors would put it, through
* 1 GOhm as in the loop bench. Its noise is common mode and stays out of
* the differential output.
BCH  CHOLD 0 v = v(CM) + 100*((v(OUTP) + v(OUTN))/2 - v(CM) - v(VCMO) + v(VREF))
RCH  CHOLD CM 1G

.control
set num_threads=1
save v(outp) v(outn) v(cm) v(vref) v(sump) v(sumn)

* ============================================================================
* Noise in each mode over its band
* ============================================================================
* The last argument of the noise line adds each device's integrated share
* to the noise2 plot, where the bias line's poly resistor must show noise.

foreach mode 0 1
  alterparam lp = $mode
  reset
  op
  let vod = v(outp) - v(outn)
  let vocm = (v(outp) + v(outn))/2 - v(vcmo)
  let vicm = (v(sump) + v(sumn))/2 - v(vcmi)
  echo "mode $mode: output $&vod V, output common mode $&vocm V off VCMO, CM $&v(cm) V, VREF $&v(vref) V"
  if abs(vod) > 0.01 | abs(vocm) > 0.05 | abs(vicm) > 0.05
    echo "error: operating point missed in mode $mode"
    quit 1
  end

  if $mode = 0
    noise v(outp,outn) vnin dec 40 20 25e3 1
  else
    noise v(outp,outn) vnin dec 40 20 6.25e3 1
  end

  let noise_uv = inoise_total * 1e6
  let poly = inoise_total_r.xb.xrbn.rbody
  echo "mode $mode: input noise $&noise_uv uV rms, bias poly resistor $&poly V rms"
  if poly <= 0
    echo "error: the poly resistor makes no noise"
    quit 1
  end
  if $mode = 0
    set fast = "$&noise_uv"
  else
    set low_power = "$&noise_uv"
  end
  destroy all
end

echo "fast_uv = $fast"
echo "low_power_uv = $low_power"
.endc
.end
