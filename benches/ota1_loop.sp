* ota1_loop: first integrator loop gain and phase margins

* ----------------------------------------------------------------------------
* ota1_loop.sp
* First integrator differential and common-mode phase margins
* ----------------------------------------------------------------------------

.param lp   = 0
.param vout = 0
.param ph   = 1
.param vac  = 1
.param iac  = 0
.param vcmo = {vdd/2}
.param vcmi = {vdd/4}

* ============================================================================
* Integrator and its loads
* ============================================================================
* The clock lines are static, so the switches stand in one phase. Ci and the
* phase-2 Cs path load INN and INP, and the next stages load OUTP and OUTN.

.subckt loop_stage SUMP SUMN OUTP OUTN VCMO VCMI VREFP VREFN
+ PH1 PH1B PH2 PH2B RST RSTB HOLD HOLDB VDD VSS

* First integrator switches and capacitors
XSC  XINP XINN DACP DACN VCMI VCMO SUMP SUMN OUTP OUTN PH1 PH1B PH1 PH1B PH2 PH2B RST RSTB
+ HOLD HOLDB VDD VSS sc_integrator1
RXP  VCMO XINP 1k
RXN  VCMO XINN 1k

* DAC on the middle code, where the ladder source resistance is highest
XLAD VREFP VREFN L4 L8 N11 N12 N13 N14 N15 N16 N17 L20 L24 VSS ladder
XDAC VREFN L4 L8 N12 N16 L20 L24 VREFP VSS VSS VSS VSS PH2 VSS VSS VSS PH2 DACP DACN VDD VSS
+ dac_switches

* Summer v1 plates, with the seven comparator inputs on U (about 11 fF each)
XSUM VXP VXN OUTP OUTN VV2P VV2N VCMO UP UN PH1 PH1B PH1 PH1B PH2 PH2B PH2 PH2B VDD VSS summer
RSXP VCMO VXP  1k
RSXN VCMO VXN  1k
RS2P VCMO VV2P 1k
RS2N VCMO VV2N 1k
CUP  UP VSS 80f
CUN  UN VSS 80f

* Cs2 of the second integrator, whose OTA nodes stand at their DC levels
XSC2 OUTP OUTN VCMI VCMO VCMI VCMI VCMO VCMO PH1 PH1B PH1 PH1B PH2 PH2B PH2 PH2B RST RSTB RST RSTB VDD VSS
+ sc_integrator2
.ends loop_stage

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

VRPS  VRP_S  0 {vrefp}
VRNS  VRN_S  0 {vrefn}
RRP   VRP_S  VREFP 10
RRN   VRN_S  VREFN 10

IB    VDD    IBIAS 10u
VLP   LP     0     {lp*vdd}
XB    IBIAS  LP VBP VCP VCN VBN VDD 0 bias
XR    VBP    VCP VREF VDD 0 cmfb_reference

* ============================================================================
* Static phases
* ============================================================================

VP1S  P1S  0 {(2-ph)*vdd}
VP1BS P1BS 0 {(ph-1)*vdd}
VP2S  P2S  0 {(ph-1)*vdd}
VP2BS P2BS 0 {(2-ph)*vdd}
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
* Differential loop, broken at the OTA outputs
* ============================================================================
* Tian injection: a series source on each side and a current into the load
* side, driven in antiphase for the differential loop.

XDM   DSUMP DSUMN DYP DYN DCM DCM VCMO VBP VCP VCN VREF PH1 PH1B PH2 PH2B RST RSTB VDD 0 ota1
VDIP  DOUTP DYP dc 0 ac {vac}
VDIN  DOUTN DYN dc 0 ac {-vac}
IDIP  0 DOUTP dc 0 ac {iac}
IDIN  0 DOUTN dc 0 ac {-iac}
XDS   DSUMP DSUMN DOUTP DOUTN VCMO VCMI VREFP VREFN PH1 PH1B PH2 PH2B RST RSTB HOLD HOLDB VDD 0
+ loop_stage

* DC paths through 1 MH set the output bias and leave the loop open in band
LDFP  DOUTP DFP  1e6
VDSP  DFP   DSUMN {vcmo + vout/2 - vcmi}
LDFN  DOUTN DFN  1e6
VDSN  DFN   DSUMP {vcmo - vout/2 - vcmi}

* CM hold, with CMX strapped to CMC as in integrator1. The refresh
* capacitors settle where the output common mode minus CM equals VCMO
* minus VREF, and the clocked gain testbench settles within a few mV of
* that balance (the rest is charge injection). The source drives CM toward
* the balance with a gain of 100, so that junction leakage at 125 C (tens
* of pA into 1 GOhm) does not move it, as the refresh does in operation.
* The 1 GOhm path adds 0.1 uS from the outputs to CM, which is negligible
* near the crossover.
BDH   DHOLD 0 v = v(DCM) + 100*((v(DYP) + v(DYN))/2 - v(DCM) - v(VCMO) + v(VREF))
RDH   DHOLD DCM 1G

* ============================================================================
* Common-mode loop, broken between CMX and CMC
* ============================================================================
* Tian injection between the CMFB output and the sink gates

XCM   CSUMP CSUMN COUTP COUTN CCY CCX VCMO VBP VCP VCN VREF PH1 PH1B PH2 PH2B RST RSTB VDD 0 ota1
VCI   CCX  CCY dc 0 ac {vac}
ICI   0    CCX dc 0 ac {iac}
XCS   CSUMP CSUMN COUTP COUTN VCMO VCMI VREFP VREFN PH1 PH1B PH2 PH2B RST RSTB HOLD HOLDB VDD 0
+ loop_stage

* DC paths and CM hold as above
LCFP  COUTP CFP  1e6
VCSP  CFP   CSUMN {vcmo + vout/2 - vcmi}
LCFN  COUTN CFN  1e6
VCSN  CFN   CSUMP {vcmo - vout/2 - vcmi}

BCH   CHOLD 0 v = v(CCX) + 100*((v(COUTP) + v(COUTN))/2 - v(CCX) - v(VCMO) + v(VREF))
RCH   CHOLD CCX 1G

.control
set num_threads=1
save v(doutp) v(doutn) v(dyp) v(dyn) v(ccx) v(ccy) i(vdip) i(vdin) i(vci)
+ v(coutp) v(coutn)

* ============================================================================
* Sweep of mode, output bias and phase
* ============================================================================
* Tian's two runs give Tv and Ti at each point, and
* T = (Tv Ti - 1) / (Tv + Ti + 2).

set dm_0 = 999
set dm_1 = 999
set cm_0 = 999
set cm_1 = 999

foreach mode 0 1
  foreach bias -0.4 0 0.4
    foreach phase 1 2
      alterparam lp = $mode
      alterparam vout = $bias
      alterparam ph = $phase

      * Output bias check
      alterparam vac = 1
      alterparam iac = 0
      reset
      op
      let dmod = v(doutp) - v(doutn)
      let cmod = v(coutp) - v(coutn)
      let dmcm = (v(doutp) + v(doutn))/2 - v(vcmo)
      let cmcm = (v(coutp) + v(coutn))/2 - v(vcmo)
      if abs(dmod - $bias) > 0.01 | abs(cmod - $bias) > 0.01 | abs(dmcm) > 0.05 | abs(cmcm) > 0.05
        echo "error: output bias missed at mode $mode, bias $bias, phase $phase"
        quit 1
      end

      * Voltage injection
      ac dec 20 1k 10g
      let tvd = -(v(dyp) - v(dyn)) / (v(doutp) - v(doutn))
      let tvc = -v(ccy) / v(ccx)
      set vplot = $curplot

      * Current injection
      alterparam vac = 0
      alterparam iac = 1
      reset
      ac dec 20 1k 10g
      let iyd = -(i(vdip) - i(vdin))
      let ixd = iyd + 2
      let tid = -iyd / ixd
      let iyc = -i(vci)
      let tic = -iyc / (iyc + 1)
      let tvd = {$vplot}.tvd
      let tvc = {$vplot}.tvc
      let td  = (tvd*tid - 1) / (tvd + tid + 2)
      let tc  = (tvc*tic - 1) / (tvc + tic + 2)
      let tdm = mag(td)
      let tdp = cph(td) * 180 / pi
      let tcm = mag(tc)
      let tcp = cph(tc) * 180 / pi

      * Margins at the unity crossing
      let fud = -1
      let fuc = -1
      meas ac fud when tdm=1 fall=1
      meas ac fuc when tcm=1 fall=1
      if fud < 0 | fuc < 0
        echo "error: no unity crossing at mode $mode, bias $bias, phase $phase"
        quit 1
      end
      let phd = -999
      let phc = -999
      meas ac phd find tdp at=fud
      meas ac phc find tcp at=fuc
      if phd < -900 | phc < -900
        echo "error: no phase at the crossing at mode $mode, bias $bias, phase $phase"
        quit 1
      end
      let pmd = 180 + phd
      let pmc = 180 + phc
      echo "mode $mode bias $bias phase $phase: dm $&pmd deg at $&fud Hz, cm $&pmc deg at $&fuc Hz"

      * Lowest margins of each mode
      if $mode = 0
        if pmd < $dm_0
          set dm_0 = "$&pmd"
        end
        if pmc < $cm_0
          set cm_0 = "$&pmc"
        end
      else
        if pmd < $dm_1
          set dm_1 = "$&pmd"
        end
        if pmc < $cm_1
          set cm_1 = "$&pmc"
        end
      end
      destroy all
    end
  end
end

echo "dm_fast_deg = $dm_0"
echo "dm_low_power_deg = $dm_1"
echo "cm_fast_deg = $cm_0"
echo "cm_low_power_deg = $cm_1"
.endc
.end
