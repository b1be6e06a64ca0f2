* quantizer: flash trip points and summer gain on the clock generator phases

* ---------------------------------------------------------------------------
* quantizer.sp
* Flash trip points, scale and summer gain at three common modes
* ---------------------------------------------------------------------------
.include ../spice/quantizer.spice

.param period = 312.5n
.param delay  = 50n
.param warm   = 0.5
.param v1step = 0.2

.csparam supply = {vdd}
.csparam period = {period}
.csparam delay  = {delay}
.csparam warm   = {warm}
.csparam v1step = {v1step}

* Device bypass skips idle logic and halves the run time. A run with
* trtol = 1 and no bypass put every trip point within 3.5 mV of this one.
.options bypass=1

* ===========================================================================
* Supplies and references
* ===========================================================================

VDD  vdd        0     {vdd}
VRP  vrp_source 0     {vrefp}
RRP  vrp_source vrefp 10
VRN  vrn_source 0     {vrefn}
RRN  vrn_source vrefn 10
VCM  vcm_source 0     {vdd / 2}

XREF vcmo vcmi vdd 0 refgen

* Preamplifier bias from the bias cell in fast mode
VBS  bias_source 0     {vdd}
IBS  bias_source ibias 10u
XBIAS ibias 0 vbp vcp vcn vbn vdd 0 bias

* ===========================================================================
* Clock
* ===========================================================================

VCLK clk_source 0   PULSE(0 {vdd} {delay} 1n 1n {period / 2 - 1n} {period})
RCLK clk_source clk 100

XCLK clk ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db strobe vdd 0 clock_gen

* Time-step breakpoints every 0.1 ns from 0.5 ns to 4.5 ns after the falling
* CLK edge, tied to nothing. The clock generator's edges, the kickback on U
* and on the taps and the start of regeneration all fall in this window.
* Without the breakpoints the outer trip points moved by 15 to 30 mV, and
* trtol = 20 moved them by 10 mV more.
VBK0 bk0 0 PULSE(0 1 {delay + period / 2 + 0.5n} 0.1n 0.1n 0.1n {period})
VBK1 bk1 0 PULSE(0 1 {delay + period / 2 + 0.9n} 0.1n 0.1n 0.1n {period})
VBK2 bk2 0 PULSE(0 1 {delay + period / 2 + 1.3n} 0.1n 0.1n 0.1n {period})
VBK3 bk3 0 PULSE(0 1 {delay + period / 2 + 1.7n} 0.1n 0.1n 0.1n {period})
VBK4 bk4 0 PULSE(0 1 {delay + period / 2 + 2.1n} 0.1n 0.1n 0.1n {period})
VBK5 bk5 0 PULSE(0 1 {delay + period / 2 + 2.5n} 0.1n 0.1n 0.1n {period})
VBK6 bk6 0 PULSE(0 1 {delay + period / 2 + 2.9n} 0.1n 0.1n 0.1n {period})
VBK7 bk7 0 PULSE(0 1 {delay + period / 2 + 3.3n} 0.1n 0.1n 0.1n {period})
VBK8 bk8 0 PULSE(0 1 {delay + period / 2 + 3.7n} 0.1n 0.1n 0.1n {period})
VBK9 bk9 0 PULSE(0 1 {delay + period / 2 + 4.1n} 0.1n 0.1n 0.1n {period})
RBK0 bk0 0 1meg
RBK1 bk1 0 1meg
RBK2 bk2 0 1meg
RBK3 bk3 0 1meg
RBK4 bk4 0 1meg
RBK5 bk5 0 1meg
RBK6 bk6 0 1meg
RBK7 bk7 0 1meg
RBK8 bk8 0 1meg
RBK9 bk9 0 1meg

* ===========================================================================
* Inputs
* ===========================================================================
* X and v1 are set between clocks, so each source is a DC level on the
* common mode, and the first level is X = warm.

VCMX cmx_source 0          {vdd / 2}
VXP  xp_source  cmx_source {warm / 2}
VXN  xn_source  cmx_source {-warm / 2}
V1P  v1p_source vcm_source 0
V1N  v1n_source vcm_source 0

RXP  xp_source  xp  1k
RXN  xn_source  xn  1k
R1P  v1p_source v1p 2k
R1N  v1n_source v1n 2k
R2P  vcm_source v2p 2k
R2N  vcm_source v2n 2k

* ===========================================================================
* Quantizer and tap decoder
* ===========================================================================

* Comparator reset held low
XQ   xp xn v1p v1n v2p v2n vcmo vrefp vrefn vbn strobe 0
+    t1 t2 t3 t4 t5 t6 t7 ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db vdd 0 quantizer

XDEC t1 t2 t3 t4 t5 t6 t7 clk vdd sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+    dout0 dout1 dout2 rst_sync_n hold_sync_n vdd 0 tap_decoder

.control
set num_threads=1

let half = supply / 2
let edge = delay + period / 2

* ===========================================================================
* Search
* ===========================================================================
* The transient pauses 100 ns after each falling CLK edge, where T holds the
* decision and PH2D keeps the X plates shorted. The next level is set there,
* so every test starts from a precharged comparator and a reset summer, and
* no decision depends on the state left by the operating point. Clock 0 at
* X = warm is not a test.

save v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(xq.up) v(xq.un) v(strobe)
+    v(xq.r11) v(xq.r12) v(xq.r13) v(xq.r14) v(xq.r15) v(xq.r16) v(xq.r17)
let clock = 0
let pause = edge + 100n
stop when time > $&pause
tran 0.1n 100u 0 20n

let resolution = 2m
let limit      = 300
let tap        = vector(8) * 0
let trip       = vector(22) * 0
let utrip      = vector(22) * 0
let gain       = vector(4) * 0
let offset     = 0

* Strobe inside the breakpoint window. The search starts 10 ns before the
* edge, because the operating point can leave STROBE low at the start.
let strobe_at = -1
let strobe_from = edge - 10n
meas tran strobe_at when v(strobe)=$&half rise=1 td=$&strobe_from
let strobe_delay = strobe_at - edge
if strobe_delay < 0.5n or strobe_delay > 3n
  echo "error: strobe outside the breakpoint window"
  quit 1
end

* Threshold of comparator j across U from its threshold taps
meas tran tap1 find v(xq.r11) at=$&pause
meas tran tap2 find v(xq.r12) at=$&pause
meas tran tap3 find v(xq.r13) at=$&pause
meas tran tap4 find v(xq.r14) at=$&pause
meas tran tap5 find v(xq.r15) at=$&pause
meas tran tap6 find v(xq.r16) at=$&pause
meas tran tap7 find v(xq.r17) at=$&pause
if tap7 - tap1 < 0.1
  echo "error: no threshold taps"
  quit 1
end
let tap[1] = tap1 - tap7
let tap[2] = tap2 - tap6
let tap[3] = tap3 - tap5
let tap[4] = 0
let tap[5] = tap5 - tap3
let tap[6] = tap6 - tap2
let tap[7] = tap7 - tap1

* Input common modes VDD/2, VDD/2 - 0.1 V and VDD/2 + 0.1 V. The model's copy
* of this deck keeps the first alone.
set common_modes = ( 1 2 3 )
foreach block $common_modes
  if $block = 1
    let common = supply / 2
  end
  if $block = 2
    let common = supply / 2 - 0.1
  end
  if $block = 3
    let common = supply / 2 + 0.1
  end
  alter vcmx dc = $&common

* Settling clock at the new common mode, which also gives the gain
  if $block > 1
    let xhalf  = warm / 2
    let xminus = -xhalf
    alter vxp dc = $&xhalf
    alter vxn dc = $&xminus
    let clock = clock + 1
    let pause = edge + clock * period + 100n
    delete all
    stop when time > $&pause
    resume
  end
  let uread = pause - 101n
  let up = -9
  let un = -9
  meas tran up find v(xq.up) at=$&uread
  meas tran un find v(xq.un) at=$&uread
  if up < -8 or un < -8
    echo "error: no U reading at clock $&clock"
    quit 1
  end
  let uwarm = up - un

* v1 steps at X = 0, which also give the offset at U
  if $block = 1
    foreach level 1 -1
      let vhalf  = $level * v1step / 2
      let vminus = -vhalf
      alter vxp dc = 0
      alter vxn dc = 0
      alter v1p dc = $&vhalf
      alter v1n dc = $&vminus
      let clock = clock + 1
      let pause = edge + clock * period + 100n
      delete all
      stop when time > $&pause
      resume
      let uread = pause - 101n
      let up = -9
      let un = -9
      meas tran up find v(xq.up) at=$&uread
      meas tran un find v(xq.un) at=$&uread
      if up < -8 or un < -8
        echo "error: no U reading at clock $&clock"
        quit 1
      end
      if $level > 0
        let uplus = up - un
      else
        let uminus = up - un
      end
    end
    alter v1p dc = 0
    alter v1n dc = 0
    let offset  = (uplus + uminus) / 2
    let gain_v1 = (uplus - uminus) / (2 * v1step) / 2
  end
  let slope = (uwarm - offset) / warm

* Least-squares sums of U against X over the block
  let count = 1
  let sx    = warm
  let su    = uwarm
  let sxx   = warm * warm
  let sxu   = warm * uwarm

* Middle comparator first, then each upper comparator and its mirror below
  foreach j 4 5 3 6 2 7 1
    let index  = 7 * ($block - 1) + $j
    let centre = 7 * ($block - 1) + 4
    let mirror = 7 * ($block - 1) + 8 - $j
    let below  = index - 1
    let first  = $j
    let prior  = $j - 1

* First guess across U. A lower trip point mirrors its upper partner about
* the middle one. At VDD/2 comparator 5 starts from its taps, comparator 6
* from the scale found for 5 and comparator 7 from the mean scale of 5 and
* 6. At the other common modes each starts from its VDD/2 trip point,
* scaled by the shift found for the comparator below. Guesses from a scale
* start with a wider stride.
    let stride = resolution
    if $j < 4
      let guess = 2 * utrip[$&centre] - utrip[$&mirror]
    end
    if $j = 4
      if $block = 1
        let guess = offset
      else
        let guess = utrip[4]
      end
    end
    if $j > 4
      let stride = 4 * resolution
      if $block = 1
        if $j = 5
          let guess = tap[5]
        end
        if $j = 6
          let guess = utrip[5] / tap[5] * tap[6]
        end
        if $j = 7
          let guess = (utrip[5] / tap[5] + utrip[6] / tap[6]) / 2 * tap[7]
        end
      else
        if $j = 5
          let guess = utrip[5]
        else
          let guess = utrip[$&first] * utrip[$&below] / utrip[$&prior]
        end
      end
    end

* Tests start half a resolution below the guess, so a trip point that lies
* within half a resolution of its guess prints as the guess itself, and a
* lower trip point as the exact mirror of its partner.
    let x       = (guess - offset) / slope - resolution / 2
    let low     = 0
    let high    = 0
    let haslow  = 0
    let hashigh = 0
    let tests   = 0
    let done    = 0

    while done = 0
      let xhalf  = x / 2
      let xminus = -xhalf
      alter vxp dc = $&xhalf
      alter vxn dc = $&xminus
      let clock = clock + 1
      if clock > limit
        echo "error: search ran past $&limit clocks"
        quit 1
      end
      let pause = edge + clock * period + 100n
      delete all
      stop when time > $&pause
      resume

      let uread  = pause - 101n
      let tread  = pause - 1n
      let up     = -9
      let un     = -9
      let result = -9
      meas tran up find v(xq.up) at=$&uread
      meas tran un find v(xq.un) at=$&uread
      meas tran result find v(t$j) at=$&tread
      if up < -8 or un < -8 or result < -8
        echo "error: no reading at clock $&clock"
        quit 1
      end
      let ureading = up - un
      let count = count + 1
      let sx    = sx + x
      let su    = su + ureading
      let sxx   = sxx + x * x
      let sxu   = sxu + x * ureading

* T high means X is above the trip point
      if result > half
        let high    = x
        let hashigh = 1
      else
        let low    = x
        let haslow = 1
      end
      let tests = tests + 1
      if tests > 20
        echo "error: comparator $j did not converge in block $block"
        quit 1
      end

      if haslow = 1 and hashigh = 1
        if high - low > resolution + 1u
          let x = (low + high) / 2
        else
          let done = 1
        end
      else
        if hashigh = 1
          let x = x - stride
        else
          let x = x + stride
        end
        let stride = 2 * stride
      end
    end

    let trip[$&index]  = (low + high) / 2
    let utrip[$&index] = slope * (low + high) / 2 + offset
  end

  let gain[$block] = (count * sxu - sx * su) / (count * sxx - sx * sx)
end

* ===========================================================================
* Figures
* ===========================================================================

* Scale error of each outer trip point against its nominal, and its shift
* from VDD/2 at the other common modes
let worst       = 0
let worst_scale = 0
let worst_shift = 0
foreach block $common_modes
  if $block = 1
    set suffix = "_mv"
  end
  if $block = 2
    set suffix = "_cm_low_mv"
  end
  if $block = 3
    set suffix = "_cm_high_mv"
  end
  foreach j 1 2 3 4 5 6 7
    let index    = 7 * ($block - 1) + $j
    let trip_mv  = trip[$&index] * 1000
    let distance = abs(trip_mv - (2 * $j - 8) / 7 * 1000)
    if distance > worst
      let worst = distance
    end
    if $j <> 4
      let scale = abs(trip_mv / ((2 * $j - 8) / 7 * 1000) - 1)
      if scale > worst_scale
        let worst_scale = scale
      end
    end
    let shift = abs(trip_mv - trip[$j] * 1000)
    if shift > worst_shift
      let worst_shift = shift
    end
    echo "trip$j$suffix = $&trip_mv"
  end
end

let gain_mid   = gain[1]
let gain_error = abs(gain_v1 / 0.25 - 1)
foreach block $common_modes
  let block_gain = gain[$block]
  if abs(block_gain / 0.25 - 1) > gain_error
    let gain_error = abs(block_gain / 0.25 - 1)
  end
  if $block = 2
    echo "summer_gain_cm_low = $&block_gain"
  end
  if $block = 3
    echo "summer_gain_cm_high = $&block_gain"
  end
end
let gain_error_pct = gain_error * 100
let offset_mv      = offset * 1000
let strobe_ns      = strobe_delay * 1e9

echo "summer_gain = $&gain_mid"
echo "summer_gain_v1 = $&gain_v1"
echo "summer_gain_error_max_pct = $&gain_error_pct"
echo "summer_offset_mv = $&offset_mv"
let worst_scale_pct = worst_scale * 100
echo "trip_error_mv = $&worst"
echo "worst_scale_error_pct = $&worst_scale_pct"
echo "cm_shift_mv = $&worst_shift"
echo "strobe_delay_ns = $&strobe_ns"
echo "clocks = $&clock"
.endc
.end
