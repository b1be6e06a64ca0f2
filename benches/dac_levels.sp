* dac_levels: DAC levels at the falling PH2 edge with every tap disturber running

* ---------------------------------------------------------------------------
* dac_levels.sp
* DAC levels of the eight codes at the falling PH2 edge
* ---------------------------------------------------------------------------
.include ../spice/integrator1.spice
.include ../spice/quantizer.spice

.param period = 312.5n
.param delay  = 50n
.param warm   = 4

* Middle of each code's bin at the input, (2k - 7)/7 V
.param x0 = -1
.param x1 = {-5 / 7}
.param x2 = {-3 / 7}
.param x3 = {-1 / 7}
.param x4 = {1 / 7}
.param x5 = {3 / 7}
.param x6 = {5 / 7}
.param x7 = 1

.csparam supply = {vdd}
.csparam period = {period}
.csparam delay  = {delay}
.csparam warm   = {warm}

* ===========================================================================
* Supplies, references and bias
* ===========================================================================

VDD  vdd         0     {vdd}
VRP  vrp_source  0     {vrefp}
RRP  vrp_source  vrefp 10
VRN  vrn_source  0     {vrefn}
RRN  vrn_source  vrefn 10
VCM  vcm_source  0     {vdd / 2}

XREF vcmo vcmi vdd 0 refgen

VBS  bias_source 0     {vdd}
IBS  bias_source ibias 10u
XBIAS ibias 0 vbp vcp vcn vbn vdd 0 bias

XLAD vrefp vrefn n4 n8 n11 n12 n13 n14 n15 n16 n17 n20 n24 0 ladder

* ===========================================================================
* Clock and reset
* ===========================================================================

VCLK clk_source 0   PULSE(0 {vdd} {delay} 1n 1n {period / 2 - 1n} {period})
RCLK clk_source clk 100

XCLK clk ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db strobe vdd 0 clock_gen

VRST rst  0 0
VRSB rstb 0 {vdd}
VHLD hold 0 0
VHLB holdb 0 {vdd}

* Time-step breakpoints through the decision after the falling CLK edge and
* through the precharge and the phase 2 release after the rising edge, tied
* to nothing
VBK0 bk0 0 PULSE(0 1 {delay + period / 2 + 0.5n} 0.2n 0.2n 0.2n {period})
VBK1 bk1 0 PULSE(0 1 {delay + period / 2 + 1.5n} 0.2n 0.2n 0.2n {period})
VBK2 bk2 0 PULSE(0 1 {delay + period - 1n} 0.1n 0.1n 0.1n {period})
VBK3 bk3 0 PULSE(0 1 {delay + period - 0.6n} 0.1n 0.1n 0.1n {period})
VBK4 bk4 0 PULSE(0 1 {delay + period - 0.2n} 0.1n 0.1n 0.1n {period})
VBK5 bk5 0 PULSE(0 1 {delay + period + 0.2n} 0.1n 0.1n 0.1n {period})
VBK6 bk6 0 PULSE(0 1 {delay + period + 0.6n} 0.1n 0.1n 0.1n {period})
VBK7 bk7 0 PULSE(0 1 {delay + period + 1.0n} 0.1n 0.1n 0.1n {period})
RBK0 bk0 0 1meg
RBK1 bk1 0 1meg
RBK2 bk2 0 1meg
RBK3 bk3 0 1meg
RBK4 bk4 0 1meg
RBK5 bk5 0 1meg
RBK6 bk6 0 1meg
RBK7 bk7 0 1meg

* ===========================================================================
* Input
* ===========================================================================
* Warm clocks at code 4, then each code for two clocks. The input moves
* 10 ns into phase 1, and the same nodes feed the summer and Cs1, as INP and
* INN do in the modulator.

VXP  xp_source 0 PWL(
+ 0 {vdd / 2 + x4 / 2} {delay + 4 * period + 10n} {vdd / 2 + x4 / 2}
+ {delay + 4 * period + 11n} {vdd / 2 + x0 / 2}
+ {delay + 6 * period + 10n} {vdd / 2 + x0 / 2}
+ {delay + 6 * period + 11n} {vdd / 2 + x1 / 2}
+ {delay + 8 * period + 10n} {vdd / 2 + x1 / 2}
+ {delay + 8 * period + 11n} {vdd / 2 + x2 / 2}
+ {delay + 10 * period + 10n} {vdd / 2 + x2 / 2}
+ {delay + 10 * period + 11n} {vdd / 2 + x3 / 2}
+ {delay + 12 * period + 10n} {vdd / 2 + x3 / 2}
+ {delay + 12 * period + 11n} {vdd / 2 + x4 / 2}
+ {delay + 14 * period + 10n} {vdd / 2 + x4 / 2}
+ {delay + 14 * period + 11n} {vdd / 2 + x5 / 2}
+ {delay + 16 * period + 10n} {vdd / 2 + x5 / 2}
+ {delay + 16 * period + 11n} {vdd / 2 + x6 / 2}
+ {delay + 18 * period + 10n} {vdd / 2 + x6 / 2}
+ {delay + 18 * period + 11n} {vdd / 2 + x7 / 2})
VXN  xn_source 0 PWL(
+ 0 {vdd / 2 - x4 / 2} {delay + 4 * period + 10n} {vdd / 2 - x4 / 2}
+ {delay + 4 * period + 11n} {vdd / 2 - x0 / 2}
+ {delay + 6 * period + 10n} {vdd / 2 - x0 / 2}
+ {delay + 6 * period + 11n} {vdd / 2 - x1 / 2}
+ {delay + 8 * period + 10n} {vdd / 2 - x1 / 2}
+ {delay + 8 * period + 11n} {vdd / 2 - x2 / 2}
+ {delay + 10 * period + 10n} {vdd / 2 - x2 / 2}
+ {delay + 10 * period + 11n} {vdd / 2 - x3 / 2}
+ {delay + 12 * period + 10n} {vdd / 2 - x3 / 2}
+ {delay + 12 * period + 11n} {vdd / 2 - x4 / 2}
+ {delay + 14 * period + 10n} {vdd / 2 - x4 / 2}
+ {delay + 14 * period + 11n} {vdd / 2 - x5 / 2}
+ {delay + 16 * period + 10n} {vdd / 2 - x5 / 2}
+ {delay + 16 * period + 11n} {vdd / 2 - x6 / 2}
+ {delay + 18 * period + 10n} {vdd / 2 - x6 / 2}
+ {delay + 18 * period + 11n} {vdd / 2 - x7 / 2})
RXP  xp_source xp 1k
RXN  xn_source xn 1k

* v1 and v2 at the summer held at the common mode, so the code follows X
R1P  vcm_source v1p 2k
R1N  vcm_source v1n 2k
R2P  vcm_source v2p 2k
R2N  vcm_source v2n 2k

* ===========================================================================
* Quantizer, decoder, DAC and first integrator
* ===========================================================================

XQ   xp xn v1p v1n v2p v2n vcmo vrefp vrefn vbn strobe rst
+    t1 t2 t3 t4 t5 t6 t7 ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db vdd 0 quantizer

XDEC t1 t2 t3 t4 t5 t6 t7 clk vdd sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+    dout0 dout1 dout2 rst_sync_n hold_sync_n vdd 0 tap_decoder

XDAC vrefn n4 n8 n12 n16 n20 n24 vrefp sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+    ph2d dacp dacn vdd 0 dac_switches

XINT1 xp xn dacp dacn vcmi vcmo v1p_out v1n_out vbp vcp vcn vbn
+     ph1 ph1b ph1d ph1db ph2 ph2b rst rstb hold holdb vdd 0 integrator1

* Summer and second integrator load on the first integrator's outputs
CLP  v1p_out 0 1.25p
CLN  v1n_out 0 1.25p

.control
set num_threads=1

let half  = supply / 2
let level = vector(8) * 0

save v(dacp) v(dacn) v(ph2) v(vrefp) v(vrefn) v(n4) v(n8) v(n12) v(n16) v(n20) v(n24)
+    v(sel0) v(sel1) v(sel2) v(sel3) v(sel4) v(sel5) v(sel6) v(sel7)
let stop = delay + (warm + 16) * period + 10n
tran 0.1n $&stop 0 1n

* ===========================================================================
* Levels
* ===========================================================================
* Code k is read in the second of its two clocks, at the falling PH2 edge,
* against its taps read 2 ns before the falling CLK edge of that clock, when
* no switch has moved them for 150 ns.

let error = 0
let taps  = vector(8) * 0
foreach k 0 1 2 3 4 5 6 7
  let clock  = warm + 2 * $k + 1
  let quiet  = delay + clock * period + period / 2 - 2n
  let search = delay + (clock + 1) * period - 5n
  if $k = 0
    set tapp = vrefn
    set tapn = vrefp
  end
  if $k = 1
    set tapp = n4
    set tapn = n24
  end
  if $k = 2
    set tapp = n8
    set tapn = n20
  end
  if $k = 3
    set tapp = n12
    set tapn = n16
  end
  if $k = 4
    set tapp = n16
    set tapn = n12
  end
  if $k = 5
    set tapp = n20
    set tapn = n8
  end
  if $k = 6
    set tapp = n24
    set tapn = n4
  end
  if $k = 7
    set tapp = vrefp
    set tapn = vrefn
  end

  let fall     = -1
  let selected = -1
  let dacp_at  = -9
  let dacn_at  = -9
  let tapp_at  = -9
  let tapn_at  = -9
  meas tran fall when v(ph2)=$&half fall=1 td=$&search
  if fall < 0
    echo "error: no falling PH2 edge for code $k"
    quit 1
  end
  meas tran selected find v(sel$k) at=$&fall
  if selected < half
    echo "error: code $k not selected"
    quit 1
  end
  meas tran dacp_at find v(dacp) at=$&fall
  meas tran dacn_at find v(dacn) at=$&fall
  meas tran tapp_at find v($tapp) at=$&quiet
  meas tran tapn_at find v($tapn) at=$&quiet
  if dacp_at < -8 or dacn_at < -8 or tapp_at < -8 or tapn_at < -8
    echo "error: no reading for code $k"
    quit 1
  end
  let level[$k] = dacp_at - dacn_at
  let taps[$k]  = tapp_at - tapn_at
  let distance  = abs(level[$k] - taps[$k])
  if distance > error
    let error = distance
  end
end

* Worst distance from the least-squares line through the eight levels
let code      = vector(8)
let mean_code = mean(code)
let mean_lvl  = mean(level)
let slope     = mean((code - mean_code) * (level - mean_lvl)) / mean((code - mean_code) * (code - mean_code))
let fit       = mean_lvl + slope * (code - mean_code)
let bend      = vecmax(abs(level - fit))

set suffix = "_mv"
foreach k 0 1 2 3 4 5 6 7
  let level_mv = level[$k] * 1000
  let taps_mv  = taps[$k] * 1000
  echo "level$k$suffix = $&level_mv"
  echo "taps$k$suffix = $&taps_mv"
end
let error_uv = error * 1e6
let bend_uv  = bend * 1e6
echo "error_uv = $&error_uv"
echo "bend_uv = $&bend_uv"
.endc
.end
