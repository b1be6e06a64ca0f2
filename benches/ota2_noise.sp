* ota2_noise: second OTA in-band input-referred noise on its integrator load

* ----------------------------------------------------------------------------
* ota2_noise.sp
* Second OTA input-referred noise on its integrator load
* ----------------------------------------------------------------------------

.param lp   = 0
.param vcmo = {vdd/2}
.param vcmi = {vdd/4}

* ============================================================================
* Integrator and its loads
* ============================================================================
* Phase 2 stands, so that Cs2 and Ci2 load the OTA inputs as they do while
* it integrates. The noise input is a source in series with INP, so the
* output noise over the gain from that source is the OTA's input noise
* whatever the feedback network.

XOTA AINP SUMN OUTP OUTN VCMO VBP VCP VCN VBN PH1 PH1B PH2 PH2B RST RSTB VDD 0 ota2
VNIN AINP SUMP dc 0 ac 1
XSC  VXP VXN VCMI VCMO SUMP SUMN OUTP OUTN PH1 PH1B PH1 PH1B PH2 PH2B PH2 PH2B RST RSTB RST RSTB VDD 0
+ sc_integrator2
RXP  VCMO VXP 1k
RXN  VCMO VXN 1k

* Summer v2 plates, with the seven comparator inputs on U (about 11 fF each)
XSUM VSXP VSXN VS1P VS1N OUTP OUTN VCMO UP UN PH1 PH1B PH1 PH1B PH2 PH2B PH2 PH2B VDD 0
+ summer
RSXP VCMO VSXP 1k
RSXN VCMO VSXN 1k
RS1P VCMO VS1P 1k
RS1N VCMO VS1N 1k
CUP  UP 0 80f
CUN  UN 0 80f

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

* ============================================================================
* Static phases
* ============================================================================

VP1S  P1S  0 0
VP1BS P1BS 0 {vdd}
VP2S  P2S  0 {vdd}
VP2BS P2BS 0 0
VRSTS RSTS 0 0
VRSBS RSBS 0 {vdd}
RP1   P1S  PH1  100
RP1B  P1BS PH1B 100
RP2   P2S  PH2  100
RP2B  P2BS PH2B 100
RRST  RSTS RST  100
RRSB  RSBS RSTB 100

* ============================================================================
* DC feedback and common-mode hold
* ============================================================================
* 1 TH keeps the LC resonance with the integrator capacitors near 0.3 Hz,
* far below the band, so that Ci2 alone closes the loop in band.

LFP  OUTP FP 1e12
VFP  FP   SUMN {vcmo - vcmi}
LFN  OUTN FN 1e12
VFN  FN   SUMP {vcmo - vcmi}

* The source drives ota2's CMC where the refresh capacitors would put it,
* through 1 GOhm as in the loop bench. Its noise is common mode and stays
* out of the differential output.
BCH  CHOLD 0 v = v(XOTA.CMC) + 100*((v(OUTP) + v(OUTN))/2 - v(XOTA.CMC) - v(VCMO) + v(VBN))
RCH  CHOLD XOTA.CMC 1G

.control
set num_threads=1
save v(outp) v(outn) v(xota.cmc) v(vbn) v(sump) v(sumn)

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
  echo "mode $mode: output $&vod V, output common mode $&vocm V off VCMO, CMC $&v(xota.cmc) V, VBN $&v(vbn) V"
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
