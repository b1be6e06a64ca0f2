* ota1_settling: first integrator settling error against step size

* ----------------------------------------------------------------------------
* ota1_settling.sp
* First integrator settling error at the v1 sampling edge
* ----------------------------------------------------------------------------

.param lp   = 0
.param tclk = {312.5n*(1 + 3*lp)}
.param gap  = 6n
.param vcmo = {vdd/2}
.param vcmi = {vdd/4}
.param cmc0 = 0.7

* ============================================================================
* Integrator and its loads
* ============================================================================

* CMFB output strapped to the sink gates, as in integrator1
XOTA SUMP SUMN OUTP OUTN CM CM VCMO VBP VCP VCN VREF PH1 PH1B PH2 PH2B RST RSTB VDD 0 ota1
XSC  VXP VXN DACP DACN VCMI VCMO SUMP SUMN OUTP OUTN PH1 PH1B PH1D PH1DB PH2 PH2B RST RSTB
+ HOLD HOLDB VDD 0 sc_integrator1

* DAC stand-in, a gate like the DAC switches on a fixed level
XDNP VRP PH2D  DACP 0   sky130_fd_pr__nfet_01v8_lvt w=4  l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58
XDPP VRP PH2DB DACP VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
XDNN VRN PH2D  DACN 0   sky130_fd_pr__nfet_01v8_lvt w=4  l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58
XDPN VRN PH2DB DACN VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58

* Summer v1 plates, with the seven comparator inputs on U (about 11 fF each)
XSUM VSXP VSXN OUTP OUTN VS2P VS2N VCMO UP UN PH1 PH1B PH1D PH1DB PH2 PH2B PH2D PH2DB VDD 0
+ summer
RSXP VCMO VSXP 1k
RSXN VCMO VSXN 1k
RS2P VCMO VS2P 1k
RS2N VCMO VS2N 1k
CUP  UP   0    80f
CUN  UN   0    80f

* Cs2 of the second integrator, whose OTA nodes stand at their DC levels
XSC2 OUTP OUTN VCMI VCMO VCMI VCMI VCMO VCMO PH1 PH1B PH1D PH1DB PH2 PH2B PH2D PH2DB RST RSTB RST RSTB VDD 0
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
* Input steps
* ============================================================================
* The sampled difference changes in the middle of phase 2. Each step is
* sampled for one clock and followed by three hold clocks with nothing
* sampled. The steps come in pairs, +dV and then -dV, which brings the output
* back to zero. The first step is sampled in clock 7, because the output
* starts some millivolts off zero and that offset falls only threefold a
* clock. Sampled in clock 3, the first step took 5 uV more error from it.

.param tw = {6.75*tclk}
VXD   XD 0 pwl(0 0
+ {tw}           0 {tw + 2n}            0.05 {tw + tclk}     0.05 {tw + tclk + 2n}    0
+ {tw + 4*tclk}  0 {tw + 4*tclk + 2n}  -0.05 {tw + 5*tclk}  -0.05 {tw + 5*tclk + 2n}  0
+ {tw + 8*tclk}  0 {tw + 8*tclk + 2n}    0.1 {tw + 9*tclk}    0.1 {tw + 9*tclk + 2n}  0
+ {tw + 12*tclk} 0 {tw + 12*tclk + 2n}  -0.1 {tw + 13*tclk}  -0.1 {tw + 13*tclk + 2n} 0
+ {tw + 16*tclk} 0 {tw + 16*tclk + 2n}   0.2 {tw + 17*tclk}   0.2 {tw + 17*tclk + 2n} 0
+ {tw + 20*tclk} 0 {tw + 20*tclk + 2n}  -0.2 {tw + 21*tclk}  -0.2 {tw + 21*tclk + 2n} 0
+ {tw + 24*tclk} 0 {tw + 24*tclk + 2n}   0.3 {tw + 25*tclk}   0.3 {tw + 25*tclk + 2n} 0
+ {tw + 28*tclk} 0 {tw + 28*tclk + 2n}  -0.3 {tw + 29*tclk}  -0.3 {tw + 29*tclk + 2n} 0
+ {tw + 32*tclk} 0 {tw + 32*tclk + 2n}   0.4 {tw + 33*tclk}   0.4 {tw + 33*tclk + 2n} 0
+ {tw + 36*tclk} 0 {tw + 36*tclk + 2n}  -0.4 {tw + 37*tclk}  -0.4 {tw + 37*tclk + 2n} 0)
BXP   VXP_S 0 v = v(VCMO_S) + v(XD)/2
BXN   VXN_S 0 v = v(VCMO_S) - v(XD)/2
RXP   VXP_S VXP 1k
RXN   VXN_S VXN 1k

* DAC plates at VCMO, so the OTA input common mode sits at VCMI
RR0P  VCMO_S VRP 7k
RR0N  VCMO_S VRN 7k

* Start values for the floating nodes. CM starts at VREF, where the refresh
* capacitors put it, because a start far from its level saturates the
* outputs for several clocks.
.ic v(sump)={vcmi} v(sumn)={vcmi} v(outp)={vcmo} v(outn)={vcmo} v(cm)={cmc0}

.control
set num_threads=1
save v(outp) v(outn)

* ============================================================================
* Steps in each mode
* ============================================================================
* A step sampled in clock c is transferred in its phase 2, and v1 is read
* 3 ns before PH1 falls, where Cs2 and the summer take it, in hold clocks
* c + 1, c + 2 and c + 3. The settled value in clock c + 1 is extrapolated
* back from the later two, because the offset and the finite gain move v1 by
* up to 0.3 mV in every clock, more than the settling error. A reading at
* the end of phase 2 would also hold the shift of up to 0.4 mV that phase 2
* brings in a hold clock.

foreach mode 0 1
  alterparam lp = $mode
  reset
  op
  let vref_op = v(vref)
  alterparam cmc0 = $&vref_op
  reset

  * Set options after the last reset, which drops them. With reltol at 5e-5
  * and step limits of 4 ns and 8 ns, every error stayed within 1 uV of a run
  * at 1e-6 with 1 ns and 2 ns, which took three times the CPU time. At 1e-4
  * the errors moved by up to 5 uV at slow_cold.
  option reltol=5e-5
  let tstop = 46.5 * 312.5e-9 * (1 + 3*$mode)
  let tmax = 4e-9 * (1 + $mode)
  tran 1n $&tstop 0 $&tmax
  let period = 312.5e-9 * (1 + 3*$mode)
  let vod = v(outp) - v(outn)

  let worst = 0
  let level = 0
  let clock = 8
  foreach step 0.05 -0.05 0.1 -0.1 0.2 -0.2 0.3 -0.3 0.4 -0.4
    let level = level + ($step)
    let tfirst = clock*period + period/2 - 6e-9 - 3e-9
    let tsecond = tfirst + period
    let tthird = tfirst + 2*period
    let vfirst = -999
    let vsecond = -999
    let vthird = -999
    meas tran vfirst find vod at=$&tfirst
    meas tran vsecond find vod at=$&tsecond
    meas tran vthird find vod at=$&tthird
    if vfirst < -900 | vsecond < -900 | vthird < -900
      echo "error: no reading for step $step in mode $mode"
      quit 1
    end
    let vsettled = 2*vsecond - vthird

    * A stage that misses its level by a tenth of the step is broken, not slow
    if abs(vsettled - level) > 0.1*abs($step)
      echo "error: output $&vsettled V after step $step in mode $mode, expected $&level V"
      quit 1
    end

    let settling_error = vfirst - vsettled
    echo "settling mode $mode step $step error $&settling_error"
    let relative = abs(settling_error/($step))*1e6
    if relative > worst
      let worst = relative
    end
    let clock = clock + 4
  end

  if $mode = 0
    set worst_fast = "$&worst"
  else
    set worst_low_power = "$&worst"
  end
  destroy all
end

echo "settle_fast_ppm = $worst_fast"
echo "settle_low_power_ppm = $worst_low_power"
.endc
.end
