* quantizer_sample: ladder taps and comparator trip points of one sample

* ---------------------------------------------------------------------------
* quantizer_sample.sp
* Ladder taps and flash trip points at U
* ---------------------------------------------------------------------------

.param strobe = 1n

* Most operating points of this deck fail plain Newton iteration and end in
* gmin stepping, so the plain attempt is skipped. A mismatch sample at
* slow_cold then took 12 % less CPU time with the same printed values.
.options noinit noopiter

* ===========================================================================
* Sources
* ===========================================================================

VDD  vdd           0      {vdd}
VRP  vrp_source    0      {vrefp}
RRP  vrp_source    vrefp  10
VRN  vrn_source    0      {vrefn}
RRN  vrn_source    vrefn  10
VCM  cm            0      {vdd / 2}

* Preamplifier bias from the bias cell, mode set by LP
VBS  bias_source   0      {vdd}
IBS  bias_source   ibias  10u
VLP  lp            0      0
XBIAS ibias lp vbp vcp vcn vbn vdd 0 bias

* One rising edge, so every run starts from a precharged comparator
VST  strobe_source 0      PULSE(0 {vdd} {strobe} 0.2n 0.2n 1u 2u)
RST  strobe_source strobe 100

* ===========================================================================
* References
* ===========================================================================

XLAD vrefp vrefn n4 n8 n11 n12 n13 n14 n15 n16 n17 n20 n24 0 ladder
XTHR vrefp vrefn r11 r12 r13 r14 r15 r16 r17 0 threshold_string

* ===========================================================================
* Comparators
* ===========================================================================
* Each comparator has its own U about VDD/2, 1 kOhm and 80 fF a side as at
* the summer output, so that all seven are searched in one run, with RST
* held low.

VUP1 up1_source    cm     0
RUP1 up1_source    up1    1k
CUP1 up1           0      80f
VUN1 un1_source    cm     0
RUN1 un1_source    un1    1k
CUN1 un1           0      80f
XC1  up1 un1 r11 r17 vbn strobe 0 t1 vdd 0 comparator

VUP2 up2_source    cm     0
RUP2 up2_source    up2    1k
CUP2 up2           0      80f
VUN2 un2_source    cm     0
RUN2 un2_source    un2    1k
CUN2 un2           0      80f
XC2  up2 un2 r12 r16 vbn strobe 0 t2 vdd 0 comparator

VUP3 up3_source    cm     0
RUP3 up3_source    up3    1k
CUP3 up3           0      80f
VUN3 un3_source    cm     0
RUN3 un3_source    un3    1k
CUN3 un3           0      80f
XC3  up3 un3 r13 r15 vbn strobe 0 t3 vdd 0 comparator

VUP4 up4_source    cm     0
RUP4 up4_source    up4    1k
CUP4 up4           0      80f
VUN4 un4_source    cm     0
RUN4 un4_source    un4    1k
CUN4 un4           0      80f
XC4  up4 un4 r14 r14 vbn strobe 0 t4 vdd 0 comparator

VUP5 up5_source    cm     0
RUP5 up5_source    up5    1k
CUP5 up5           0      80f
VUN5 un5_source    cm     0
RUN5 un5_source    un5    1k
CUN5 un5           0      80f
XC5  up5 un5 r15 r13 vbn strobe 0 t5 vdd 0 comparator

VUP6 up6_source    cm     0
RUP6 up6_source    up6    1k
CUP6 up6           0      80f
VUN6 un6_source    cm     0
RUN6 un6_source    un6    1k
CUN6 un6           0      80f
XC6  up6 un6 r16 r12 vbn strobe 0 t6 vdd 0 comparator

VUP7 up7_source    cm     0
RUP7 up7_source    up7    1k
CUP7 up7           0      80f
VUN7 un7_source    cm     0
RUN7 un7_source    un7    1k
CUN7 un7           0      80f
XC7  up7 un7 r17 r11 vbn strobe 0 t7 vdd 0 comparator

.control
set num_threads=1

* ===========================================================================
* Ladder taps
* ===========================================================================

op

let taps = vector(8)
let taps[0] = v(vrefn)
let taps[1] = v(n4)
let taps[2] = v(n8)
let taps[3] = v(n12)
let taps[4] = v(n16)
let taps[5] = v(n20)
let taps[6] = v(n24)
let taps[7] = v(vrefp)

* Echo gives six digits, so each tap is written as whole volts and six
* padded decimals to keep 1 uV above 1 V.
let k = 0
while k < 8
  let microvolts = floor(taps[k] * 1e6 + 0.5)
  let whole      = floor(microvolts / 1e6)
  let fraction   = microvolts - whole * 1e6
  let node       = 4 * k
  set digits = "$&fraction"
  if fraction < 1e5
    set digits = "0$digits"
  end
  if fraction < 1e4
    set digits = "0$digits"
  end
  if fraction < 1e3
    set digits = "0$digits"
  end
  if fraction < 1e2
    set digits = "0$digits"
  end
  if fraction < 1e1
    set digits = "0$digits"
  end
  set digits = ".$digits"
  set whole  = "$&whole"
  echo "tap $&node $whole$digits"
  let k = k + 1
end

* Nominal threshold of comparator j across U
let scale = (v(r17) - v(r11)) / (3 / 14)
let supply = v(vdd)
set scale  = "$&scale"
set supply = "$&supply"

* ===========================================================================
* Trip points
* ===========================================================================
* Every search vector lives in the constants plot, which each transient
* can still reach. One strobe a run, with T taken 8 ns after the edge. The
* slowest decision seen at slow_cold took 5.6 ns. A step cap of 0.2 ns
* moved the low-power trip points by 0.5 mV, while 0.1 ns matched 0.05 ns.

setplot const
let centre = vector(8) * 0
let low    = vector(8) * 0
let high   = vector(8) * 0
let middle = vector(8) * 0
let worst  = 0
let half   = $supply / 2
foreach j 1 2 3 4 5 6 7
  let centre[$j] = ($j - 4) / 14 * $scale
end

save v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7)

* The search spans 50 mV of U either side of each nominal threshold, over
* twice the worst offset at U met in 40 samples (19.6 mV, low-power mode),
* in ten halvings to 98 uV.
* A trip point outside the span ends at its edge and fails the deck, so no
* bracket runs are needed.
let span = 0.05
foreach mode 0 1
  let level = $mode * $supply
  alter vlp dc = $&level
  foreach j 1 2 3 4 5 6 7
    let low[$j]  = centre[$j] - span
    let high[$j] = centre[$j] + span
  end

* Halvings, T high means U is above the trip point
  repeat 10
    foreach j 1 2 3 4 5 6 7
      let middle[$j] = (low[$j] + high[$j]) / 2
      let plus  = middle[$j] / 2
      let minus = -middle[$j] / 2
      alter vup$j dc = $&plus
      alter vun$j dc = $&minus
    end
    tran 0.1n 9n
    foreach j 1 2 3 4 5 6 7
      let tval = v(t$j)[length(v(t$j)) - 1]
      if tval > half
        let high[$j] = middle[$j]
      else
        let low[$j] = middle[$j]
      end
    end
    destroy all
  end

  foreach j 1 2 3 4 5 6 7
    if low[$j] le centre[$j] - span or high[$j] ge centre[$j] + span
      echo "error: comparator $j trips outside the search span in mode $mode"
      quit 1
    end
  end

  foreach j 1 2 3 4 5 6 7
    let trip = (low[$j] + high[$j]) / 2
    echo "trip mode $mode comparator $j $&trip"
    if abs(trip - centre[$j]) > worst
      let worst = abs(trip - centre[$j])
    end
  end
end

* Worst distance of a trip point from its nominal threshold
let worst_mv = worst * 1000
echo "trip_error_max_mv = $&worst_mv"
.endc
.end
