* ota1_gain: first OTA incremental DC gain across the output swing

* ----------------------------------------------------------------------------
* ota1_gain.sp
* First OTA incremental gain in its clocked integrator
* ----------------------------------------------------------------------------

.param lp    = 0
.param tclk  = {312.5n*(1 + 3*lp)}
.param gap   = 6n
.param vcmo  = {vdd/2}
.param vcmi  = {vdd/4}
.param vlift = 0.1
.param cmc0  = 0.7
.param walk  = 1
.param trim0 = 0
.param trim1 = 0

* ============================================================================
* Integrator and its loads
* ============================================================================

.subckt gain_stage VXP VXN VRP VRN VCMO VCMI VBP VCP VCN VREF
+ PH1 PH1B PH1D PH1DB PH2 PH2B PH2D PH2DB RST RSTB HOLD HOLDB VDD VSS

* CMFB output strapped to the sink gates, as in integrator1
XOTA SUMP SUMN OUTP OUTN CM CM VCMO VBP VCP VCN VREF PH1 PH1B PH2 PH2B RST RSTB VDD VSS ota1
XSC  VXP VXN DACP DACN VCMI VCMO SUMP SUMN OUTP OUTN PH1 PH1B PH1D PH1DB PH2 PH2B RST RSTB
+ HOLD HOLDB VDD VSS sc_integrator1

* DAC stand-in, a gate like the DAC switches on a fixed level
XDNP VRP PH2D DACP VSS sky130_fd_pr__nfet_01v8_lvt w=4  l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58
XDPP VRP PH2DB DACP VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
XDNN VRN PH2D DACN VSS sky130_fd_pr__nfet_01v8_lvt w=4  l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58
XDPN VRN PH2DB DACN VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58

* Summer v1 plates, with the seven comparator inputs on U (about 11 fF each)
XSUM VSXP VSXN OUTP OUTN VS2P VS2N VCMO UP UN PH1 PH1B PH1D PH1DB PH2 PH2B PH2D PH2DB VDD VSS
+ summer
RSXP VCMO VSXP 1k
RSXN VCMO VSXN 1k
RS2P VCMO VS2P 1k
RS2N VCMO VS2N 1k
CUP  UP VSS 80f
CUN  UN VSS 80f

* Cs2 of the second integrator, whose OTA nodes stand at their DC levels
XSC2 OUTP OUTN VCMI VCMO VCMI VCMI VCMO VCMO PH1 PH1B PH1D PH1DB PH2 PH2B PH2D PH2DB RST RSTB RST RSTB VDD VSS
+ sc_integrator2
.ends gain_stage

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
XR    VBP    VCP VREF VDD 0 cmfb_reference

* ============================================================================
* Clock phases
* ============================================================================
* Each delayed phase falls 2 ns after its phase, and PH2D also rises 2 ns
* after PH2.

.param pw = {tclk/2 - 2*gap - 1n}
VP1   P1S   0 pulse(0 {vdd} {gap} 1n 1n {pw} {tclk})
VP1B  P1BS  0 pulse({vdd} 0 {gap} 1n 1n {pw} {tclk})
VP1D  P1DS  0 pulse(0 {vdd} {gap} 1n 1n {pw + 2n} {tclk})
VP1DB P1DBS 0 pulse({vdd} 0 {gap} 1n 1n {pw + 2n} {tclk})
VP2   P2S   0 pulse(0 {vdd} {tclk/2 + gap} 1n 1n {pw} {tclk})
VP2B  P2BS  0 pulse({vdd} 0 {tclk/2 + gap} 1n 1n {pw} {tclk})
VP2D  P2DS  0 pulse(0 {vdd} {tclk/2 + gap + 2n} 1n 1n {pw} {tclk})
VP2DB P2DBS 0 pulse({vdd} 0 {tclk/2 + gap + 2n} 1n 1n {pw} {tclk})
VRST  RSTS  0 0
VRSTB RSTBS 0 {vdd}
VHLD  HLDS  0 0
VHLDB HLDBS 0 {vdd}
RP1   P1S   PH1   100
RP1B  P1BS  PH1B  100
RP1D  P1DS  PH1D  100
RP1DB P1DBS PH1DB 100
RP2   P2S   PH2   100
RP2B  P2BS  PH2B  100
RP2D  P2DS  PH2D  100
RP2DB P2DBS PH2DB 100
RRST  RSTS  RST   100
RRSTB RSTBS RSTB  100
RHLD  HLDS  HOLD  100
RHLDB HLDBS HOLDB 100

* ============================================================================
* Input walk
* ============================================================================
* The sampled difference changes in the middle of phase 2. Three quiet
* clocks hold the output at zero, four clocks of -95 mV take it to -0.38 V,
* and two hold clocks, with nothing sampled, let it settle. A step of -20 mV
* then takes it to -0.4 V, and steps of 0.1 V to +0.3 V, 80 mV and a last
* 20 mV to +0.4 V follow, each with one hold clock. The gain is lowest at the
* ends of the swing, and the 20 mV chords read it there, both taken outwards.
* Readings come only from hold clocks, so that the settling tail of a step
* is not taken for gain. A walk to -0.38 V in two clocks left a tail of
* 15 uV at the OTA input that took four clocks to settle.

.param tq = {0.75*tclk}
.param tw = {2*tclk + tq}
VXD   XD 0 pwl(0 0
+ {tw} 0 {tw + 2n} -0.095 {tw + 4*tclk} -0.095 {tw + 4*tclk + 2n} 0
+ {tw + 6*tclk} 0 {tw + 6*tclk + 2n} -0.02 {tw + 7*tclk} -0.02 {tw + 7*tclk + 2n} 0
+ {tw + 8*tclk} 0 {tw + 8*tclk + 2n} 0.1 {tw + 9*tclk} 0.1 {tw + 9*tclk + 2n} 0
+ {tw + 10*tclk} 0 {tw + 10*tclk + 2n} 0.1 {tw + 11*tclk} 0.1 {tw + 11*tclk + 2n} 0
+ {tw + 12*tclk} 0 {tw + 12*tclk + 2n} 0.1 {tw + 13*tclk} 0.1 {tw + 13*tclk + 2n} 0
+ {tw + 14*tclk} 0 {tw + 14*tclk + 2n} 0.1 {tw + 15*tclk} 0.1 {tw + 15*tclk + 2n} 0
+ {tw + 16*tclk} 0 {tw + 16*tclk + 2n} 0.1 {tw + 17*tclk} 0.1 {tw + 17*tclk + 2n} 0
+ {tw + 18*tclk} 0 {tw + 18*tclk + 2n} 0.1 {tw + 19*tclk} 0.1 {tw + 19*tclk + 2n} 0
+ {tw + 20*tclk} 0 {tw + 20*tclk + 2n} 0.1 {tw + 21*tclk} 0.1 {tw + 21*tclk + 2n} 0
+ {tw + 22*tclk} 0 {tw + 22*tclk + 2n} 0.08 {tw + 23*tclk} 0.08 {tw + 23*tclk + 2n} 0
+ {tw + 24*tclk} 0 {tw + 24*tclk + 2n} 0.02 {tw + 25*tclk} 0.02 {tw + 25*tclk + 2n} 0)

* Each stage has its own input, so that its own offset can be trimmed out
BXP0  VXP0_S 0 v = v(VCMO_S) + ({walk}*v(XD) + {trim0})/2
BXN0  VXN0_S 0 v = v(VCMO_S) - ({walk}*v(XD) + {trim0})/2
BXP1  VXP1_S 0 v = v(VCMO_S) + ({walk}*v(XD) + {trim1})/2
BXN1  VXN1_S 0 v = v(VCMO_S) - ({walk}*v(XD) + {trim1})/2
RXP0  VXP0_S VXP0 1k
RXN0  VXN0_S VXN0 1k
RXP1  VXP1_S VXP1 1k
RXN1  VXN1_S VXN1 1k

* DAC plates at VCMO, or higher so that the OTA input common mode sits at
* VCMI + 0.1 V. The step at the plates appears at the OTA input in full once
* the integrator has settled.
VRH   VRH_S 0 {vcmo + vlift}
RR0P  VCMO_S VR0P 7k
RR0N  VCMO_S VR0N 7k
RR1P  VRH_S  VR1P 7k
RR1N  VRH_S  VR1N 7k

* ============================================================================
* Stages at the two input common modes
* ============================================================================

XS0 VXP0 VXN0 VR0P VR0N VCMO VCMI VBP VCP VCN VREF PH1 PH1B PH1D PH1DB PH2 PH2B PH2D PH2DB
+ RST RSTB HOLD HOLDB VDD 0 gain_stage
XS1 VXP1 VXN1 VR1P VR1N VCMO VCMI VBP VCP VCN VREF PH1 PH1B PH1D PH1DB PH2 PH2B PH2D PH2DB
+ RST RSTB HOLD HOLDB VDD 0 gain_stage

* Start values for the floating nodes. CM starts at VREF, where the refresh
* capacitors put it, because a start far from its level saturates the
* outputs for several clocks.
.ic v(xs0.sump)={vcmi} v(xs0.sumn)={vcmi} v(xs0.outp)={vcmo} v(xs0.outn)={vcmo}
.ic v(xs1.sump)={vcmi + vlift} v(xs1.sumn)={vcmi + vlift} v(xs1.outp)={vcmo} v(xs1.outn)={vcmo}
.ic v(xs0.cm)={cmc0} v(xs1.cm)={cmc0}

.control
set num_threads=1
option reltol=1e-5
save v(xs0.outp) v(xs0.outn) v(xs0.sump) v(xs0.sumn)
+ v(xs1.outp) v(xs1.outn) v(xs1.sump) v(xs1.sumn)

* ============================================================================
* Walk in each mode
* ============================================================================
* Output and OTA input are read 3 ns before PH2 falls in the eleven hold
* clocks, where the output stands at -0.4 V to +0.4 V. A step cap avoids a
* timestep failure at a PH2 edge in low-power mode. It is 2 ns in fast mode
* and 4 ns in low-power mode, which at tt moved the lowest reading by
* 0.04 dB from a 1 ns cap for 0.43 of its CPU time.

foreach mode 0 1
  alterparam lp = $mode
  alterparam walk = 0
  alterparam trim0 = 0
  alterparam trim1 = 0
  reset
  op
  let vref_op = v(vref)
  alterparam cmc0 = $&vref_op
  reset

  * Offset trim. The integrator has no offset storage, so a stage with
  * mismatch integrates its input offset, up to 5 mV a clock, and the walk
  * would drift off +-0.4 V and swamp the 20 mV steps. The drift over clocks
  * 3 to 5 of a run with nothing sampled gives each stage's trim, which its
  * input then carries with the opposite sign.
  let tstop = 6 * 312.5e-9 * (1 + 3*$mode)
  let tmax  = 2e-9 * (1 + $mode)
  tran 1n $&tstop 0 $&tmax
  let period = 312.5e-9 * (1 + 3*$mode)
  foreach stage 0 1
    let vod = v(xs{$stage}.outp) - v(xs{$stage}.outn)
    let tfirst = 4*period - 9e-9
    let tlast  = 6*period - 9e-9
    let vfirst = -999
    let vlast  = -999
    meas tran vfirst find vod at=$&tfirst
    meas tran vlast find vod at=$&tlast
    if vfirst < -900 | vlast < -900
      echo "error: no trim reading, stage $stage"
      quit 1
    end
    let trim = (vfirst - vlast)/2
    set trim{$stage} = "$&trim"
    echo "mode $mode stage $stage trim $&trim V"
  end
  destroy all
  alterparam walk = 1
  alterparam trim0 = $trim0
  alterparam trim1 = $trim1
  reset
  let tstop = 29 * 312.5e-9 * (1 + 3*$mode)
  let tmax  = 2e-9 * (1 + $mode)
  tran 1n $&tstop 0 $&tmax
  let period = 312.5e-9 * (1 + 3*$mode)

  set worst = 999
  foreach stage 0 1
    let vod = v(xs{$stage}.outp) - v(xs{$stage}.outn)
    let vid = v(xs{$stage}.sump) - v(xs{$stage}.sumn)
    let k = 8
    while k <= 28
      let tread = (k + 1)*period - 6e-9 - 3e-9
      let vo = -999
      let vi = -999
      meas tran vo find vod at=$&tread
      meas tran vi find vid at=$&tread
      if vo < -900 | vi < -900
        echo "error: no reading at clock $&k, stage $stage"
        quit 1
      end
      if k > 8
        * A gain of the wrong sign counts as -100 dB
        let gain = (vo - vo_last) / (vi - vi_last)
        let gain_db = -100
        if gain > 0
          let gain_db = 20*log10(gain)
        end
        echo "mode $mode stage $stage clock $&k: vout $&vo vin $&vi gain $&gain_db dB"
        if gain_db < $worst
          set worst = "$&gain_db"
        end
      end
      let vo_last = vo
      let vi_last = vi
      let k = k + 2
    end
  end
  if $mode = 0
    set worst_fast = "$worst"
  else
    set worst_low_power = "$worst"
  end
  destroy all
end

echo "fast_db = $worst_fast"
echo "low_power_db = $worst_low_power"
.endc
.end
