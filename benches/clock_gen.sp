clock_gen: phase sequence, non-overlap gap and select timing
* ---------------------------------------------------------------------------
* clock_gen.sp
* Clock generator sequence and tap decoder select timing
* ---------------------------------------------------------------------------

.param period = 312.5n

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------

Vclock_supply   vdd_clock   0   {vdd}
Vlogic_supply   vdd_logic   0   {vdd}

* ---------------------------------------------------------------------------
* Clock source, 1 ns edges through 100 Ohm
* ---------------------------------------------------------------------------

Vclock          clock_src   0   PULSE(0 {vdd} 20n 1n 1n {period/2 - 1n} {period})
Rclock          clock_src   clk 100

* ---------------------------------------------------------------------------
* Device under test
* ---------------------------------------------------------------------------

Xclock clk ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db strobe vdd_clock 0 clock_gen

* ---------------------------------------------------------------------------
* Real loads
* ---------------------------------------------------------------------------
* The quantizer (summer and seven comparators on STROBE), both integrators
* with their OTAs and the DAC switches hang on the phases, with their signal
* pins at rest.

.include ../spice/integrator1.spice
.include ../spice/integrator2.spice
.include ../spice/quantizer.spice

Vcm_source      cm          0   {vdd / 2}
Vhold_reset     rst         0   0
Vhold_reset_b   rstb        0   {vdd}
Vhold_loop      hold        0   0
Vhold_loop_b    holdb       0   {vdd}
Vbias_supply    bias_source 0   {vdd}
Ibias           bias_source ibias 10u

Xrefgen vcmo vcmi vdd_logic 0 refgen
Xbias   ibias 0 vbp vcp vcn vbn vdd_logic 0 bias
Xladder tap28 tap0 tap4 tap8 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap20 tap24 0 ladder
Vtop            tap28       0   {vdd / 2 + 0.5}
Vbottom         tap0        0   {vdd / 2 - 0.5}

Xint1  cm cm dacp dacn vcmi vcmo v1p v1n vbp vcp vcn vbn
+      ph1 ph1b ph1d ph1db ph2 ph2b rst rstb hold holdb vdd_logic 0 integrator1
Xint2  v1p v1n vcmi vcmo v2p v2n vbp vcp vcn vbn
+      ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db rst rstb rst rstb vdd_logic 0 integrator2
Xquant cm cm v1p v1n v2p v2n vcmo tap28 tap0 vbn strobe rst
+      q1 q2 q3 q4 q5 q6 q7 ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db vdd_logic 0 quantizer
Xdac   tap0 tap4 tap8 tap12 tap16 tap20 tap24 tap28 sel0 sel1 sel2 sel3 sel4 sel5
+      sel6 sel7 ph2d dacp dacn vdd_logic 0 dac_switches

* Phase wiring across the core, wire load estimate
Cw_ph1          ph1         0   50f
Cw_ph1b         ph1b        0   50f
Cw_ph1d         ph1d        0   50f
Cw_ph1db        ph1db       0   50f
Cw_ph2          ph2         0   50f
Cw_ph2b         ph2b        0   50f
Cw_ph2d         ph2d        0   50f
Cw_ph2db        ph2db       0   50f
Cw_strobe       strobe      0   30f

* ---------------------------------------------------------------------------
* Tap decoder on the SR latch outputs
* ---------------------------------------------------------------------------
* Each T bit comes from a kit inverter standing in for the latch output. The
* codes step 0 7 0 4 3 1 2 6 5 0, 2 ns after each falling CLK edge.

Vlatch1 latch1 0 PWL(0 {vdd} 490.55n {vdd} 490.95n 0 803.05n 0 803.45n {vdd} 1115.55n {vdd} 1115.95n 0 2990.55n 0 2990.95n {vdd})
Vlatch2 latch2 0 PWL(0 {vdd} 490.55n {vdd} 490.95n 0 803.05n 0 803.45n {vdd} 1115.55n {vdd} 1115.95n 0 1740.55n 0 1740.95n {vdd} 2053.05n {vdd} 2053.45n 0 2990.55n 0 2990.95n {vdd})
Vlatch3 latch3 0 PWL(0 {vdd} 490.55n {vdd} 490.95n 0 803.05n 0 803.45n {vdd} 1115.55n {vdd} 1115.95n 0 1740.55n 0 1740.95n {vdd} 2365.55n {vdd} 2365.95n 0 2990.55n 0 2990.95n {vdd})
Vlatch4 latch4 0 PWL(0 {vdd} 490.55n {vdd} 490.95n 0 803.05n 0 803.45n {vdd} 1115.55n {vdd} 1115.95n 0 1428.05n 0 1428.45n {vdd} 2365.55n {vdd} 2365.95n 0 2990.55n 0 2990.95n {vdd})
Vlatch5 latch5 0 PWL(0 {vdd} 490.55n {vdd} 490.95n 0 803.05n 0 803.45n {vdd} 2365.55n {vdd} 2365.95n 0 2990.55n 0 2990.95n {vdd})
Vlatch6 latch6 0 PWL(0 {vdd} 490.55n {vdd} 490.95n 0 803.05n 0 803.45n {vdd} 2365.55n {vdd} 2365.95n 0 2678.05n 0 2678.45n {vdd})
Vlatch7 latch7 0 PWL(0 {vdd} 490.55n {vdd} 490.95n 0 803.05n 0 803.45n {vdd})

Xlatch1 latch1 0 0 vdd_logic vdd_logic t1 sky130_fd_sc_hd__inv_1
Xlatch2 latch2 0 0 vdd_logic vdd_logic t2 sky130_fd_sc_hd__inv_1
Xlatch3 latch3 0 0 vdd_logic vdd_logic t3 sky130_fd_sc_hd__inv_1
Xlatch4 latch4 0 0 vdd_logic vdd_logic t4 sky130_fd_sc_hd__inv_1
Xlatch5 latch5 0 0 vdd_logic vdd_logic t5 sky130_fd_sc_hd__inv_1
Xlatch6 latch6 0 0 vdd_logic vdd_logic t6 sky130_fd_sc_hd__inv_1
Xlatch7 latch7 0 0 vdd_logic vdd_logic t7 sky130_fd_sc_hd__inv_1

Vreset          rst_n       0   PWL(0 0 100n 0 101n {vdd})

Xdecoder t1 t2 t3 t4 t5 t6 t7 clk rst_n sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+        dout0 dout1 dout2 rst_sync_n hold_sync_n vdd_logic 0 tap_decoder

* Select wiring to the DAC, wire load estimate
Cw_sel0         sel0        0   5f
Cw_sel1         sel1        0   5f
Cw_sel2         sel2        0   5f
Cw_sel3         sel3        0   5f
Cw_sel4         sel4        0   5f
Cw_sel5         sel5        0   5f
Cw_sel6         sel6        0   5f
Cw_sel7         sel7        0   5f

.control
set num_threads=1
save v(clk) v(vdd_clock) v(ph1) v(ph1b) v(ph1d) v(ph1db) v(ph2) v(ph2b) v(ph2d) v(ph2db)
+    v(strobe) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7)
+    v(sel0) v(sel1) v(sel2) v(sel3) v(sel4) v(sel5) v(sel6) v(sel7)
+    v(dout0) v(dout1) v(dout2) i(vclock_supply)

* ===========================================================================
* Fast-mode clock, 3.2 MHz
* ===========================================================================

tran 0.02n 3030n 0 0.1n

let supply = v(vdd_clock)[0]
let low    = 0.1*supply
let mid    = 0.5*supply
let high   = 0.9*supply
let failed = 0

* Falling and rising CLK edges of the third cycle
let period    = 312.5e-9
let fall_edge = 20e-9 + period/2 + 3*period - 5e-9
let rise_edge = 20e-9 + 4*period - 5e-9

* ---------------------------------------------------------------------------
* Edge times, thresholds at 10 %, 50 % and 90 % of VDD
* ---------------------------------------------------------------------------

foreach edge ph1d_off ph1db_off ph2_on ph2b_on ph1_fall ph1d_fall strobe_rise ph2d_rise
+            ph2d_off ph2db_off ph1_on ph1b_on ph1d_on ph1db_on ph2_fall ph2d_fall
+            strobe_fall ph1_rise ph1b_rise ph1db_rise ph2_rise ph2b_fall ph2db_fall
+            ph2b_rise ph2db_rise ph1d_rise ph1b_fall ph1db_fall
  let $edge = -1
end

meas tran ph1d_off    when v(ph1d)=$&low     fall=1 td=$&fall_edge
meas tran ph1db_off   when v(ph1db)=$&high   rise=1 td=$&fall_edge
meas tran ph2_on      when v(ph2)=$&low      rise=1 td=$&fall_edge
meas tran ph2b_on     when v(ph2b)=$&high    fall=1 td=$&fall_edge
meas tran ph1_fall    when v(ph1)=$&mid      fall=1 td=$&fall_edge
meas tran ph1d_fall   when v(ph1d)=$&mid     fall=1 td=$&fall_edge
meas tran strobe_rise when v(strobe)=$&mid   rise=1 td=$&fall_edge
meas tran ph2d_rise   when v(ph2d)=$&mid     rise=1 td=$&fall_edge

meas tran ph2d_off    when v(ph2d)=$&low     fall=1 td=$&rise_edge
meas tran ph2db_off   when v(ph2db)=$&high   rise=1 td=$&rise_edge
meas tran ph1_on      when v(ph1)=$&low      rise=1 td=$&rise_edge
meas tran ph1b_on     when v(ph1b)=$&high    fall=1 td=$&rise_edge
meas tran ph1d_on     when v(ph1d)=$&low     rise=1 td=$&rise_edge
meas tran ph1db_on    when v(ph1db)=$&high   fall=1 td=$&rise_edge
meas tran ph2_fall    when v(ph2)=$&mid      fall=1 td=$&rise_edge
meas tran ph2d_fall   when v(ph2d)=$&mid     fall=1 td=$&rise_edge
meas tran strobe_fall when v(strobe)=$&mid   fall=1 td=$&rise_edge
meas tran ph1_rise    when v(ph1)=$&mid      rise=1 td=$&rise_edge

meas tran ph1b_rise   when v(ph1b)=$&mid     rise=1 td=$&fall_edge
meas tran ph1db_rise  when v(ph1db)=$&mid    rise=1 td=$&fall_edge
meas tran ph2_rise    when v(ph2)=$&mid      rise=1 td=$&fall_edge
meas tran ph2b_fall   when v(ph2b)=$&mid     fall=1 td=$&fall_edge
meas tran ph2db_fall  when v(ph2db)=$&mid    fall=1 td=$&fall_edge
meas tran ph2b_rise   when v(ph2b)=$&mid     rise=1 td=$&rise_edge
meas tran ph2db_rise  when v(ph2db)=$&mid    rise=1 td=$&rise_edge
meas tran ph1d_rise   when v(ph1d)=$&mid     rise=1 td=$&rise_edge
meas tran ph1b_fall   when v(ph1b)=$&mid     fall=1 td=$&rise_edge
meas tran ph1db_fall  when v(ph1db)=$&mid    fall=1 td=$&rise_edge

foreach edge ph1d_off ph1db_off ph2_on ph2b_on ph1_fall ph1d_fall strobe_rise ph2d_rise
+            ph2d_off ph2db_off ph1_on ph1b_on ph1d_on ph1db_on ph2_fall ph2d_fall
+            strobe_fall ph1_rise ph1b_rise ph1db_rise ph2_rise ph2b_fall ph2db_fall
+            ph2b_rise ph2db_rise ph1d_rise ph1b_fall ph1db_fall
  if $edge lt 0
    echo "error: edge $edge not found"
    let failed = failed + 1
  end
end

* ---------------------------------------------------------------------------
* Non-overlap gap and sequence
* ---------------------------------------------------------------------------
* A switch counts as off only when its true phase is below 10 % and its
* complement above 90 % of VDD, and as on from the first of the two.

let phase1_off = ph1d_off
if ph1db_off gt phase1_off
  let phase1_off = ph1db_off
end
let phase2_on = ph2_on
if ph2b_on lt phase2_on
  let phase2_on = ph2b_on
end
let phase2_off = ph2d_off
if ph2db_off gt phase2_off
  let phase2_off = ph2db_off
end
let phase1_on = ph1_on
foreach edge ph1b_on ph1d_on ph1db_on
  if $edge lt phase1_on
    let phase1_on = $edge
  end
end

let gap_rise = phase2_on - phase1_off
let gap_fall = phase1_on - phase2_off
let gap = gap_rise
if gap_fall lt gap
  let gap = gap_fall
end

let order_errors = 0
if ph1d_fall lt ph1_fall
  let order_errors = order_errors + 1
end
if strobe_rise lt ph1_fall
  let order_errors = order_errors + 1
end
if ph1d_fall lt strobe_rise
  let order_errors = order_errors + 1
end
if ph2d_fall lt ph2_fall
  let order_errors = order_errors + 1
end
if ph1_rise lt strobe_fall
  let order_errors = order_errors + 1
end

* A complement must cross mid-supply no later than its true phase at both
* edges of every phase.
let lags = vector(8)
let lags[0] = ph1b_rise - ph1_fall
let lags[1] = ph1db_rise - ph1d_fall
let lags[2] = ph2b_fall - ph2_rise
let lags[3] = ph2db_fall - ph2d_rise
let lags[4] = ph2b_rise - ph2_fall
let lags[5] = ph2db_rise - ph2d_fall
let lags[6] = ph1b_fall - ph1_rise
let lags[7] = ph1db_fall - ph1d_rise
let complement_lag = vecmax(lags)
if complement_lag gt 0
  let order_errors = order_errors + 1
end

let strobe_to_ph2d = ph2d_rise - strobe_rise
let strobe_to_ph1d = ph1d_fall - strobe_rise

* Edges that act on the charge of Cs1. The input is kept when PH1 falls and
* the DAC charge when PH2 falls. PH2D's fall starts the summer's input plates
* tracking on the input nodes and must lead the next PH1 fall by 8.3 time
* constants of the input node. The precharge at STROBE's fall leads the PH2
* fall by far less than 8.3 time constants of a DAC tap, so its effect is
* measured directly by the dac_levels bench. STROBE's rise comes after the
* PH1 fall and cannot reach the input charge.
let input_lead   = ph1_fall + period - ph2d_fall
let dac_lead     = ph2_fall - strobe_fall
let strobe_after = strobe_rise - ph1_fall

* Time that OTA1 has with the DAC taps on Cs1
let phase2_window = ph2_fall - ph2d_rise

* ---------------------------------------------------------------------------
* Supply current over two cycles
* ---------------------------------------------------------------------------

let supply_current = 1
let current_stop = rise_edge + 2*period
meas tran supply_current avg i(vclock_supply) from=$&rise_edge to=$&current_stop
if supply_current gt 0
  echo "error: supply current not measured"
  let failed = failed + 1
end
let clock_current_ua = -1e6*supply_current

* ---------------------------------------------------------------------------
* Decoder delay
* ---------------------------------------------------------------------------
* For each code step, the delay runs from the first T bit to move to the
* last select that crosses mid-supply before its final level. The final
* selects are also checked against the code.

let decoder_delay = 0
let select_errors = 0
let step = 1
foreach code 7 0 4 3 1 2 6 5 0
  let step_time = 20e-9 + period/2 + step*period + 2e-9
  let start = step_time - 1e-9
  let stop = step_time + 30e-9
  let window = (time ge start) and (time le stop)

  let t_moved = 0*time
  foreach bit 1 2 3 4 5 6 7
    let initial = -1
    meas tran initial find v(t$bit) at=$&start
    let t_moved = t_moved or ((v(t$bit) gt mid) ne (initial gt mid))
  end
  let first_move = vecmin(window*t_moved*time + (1 - window*t_moved)*1)

  let s_wrong = 0*time
  let index = 0
  foreach bit 0 1 2 3 4 5 6 7
    let final = -1
    meas tran final find v(sel$bit) at=$&stop
    let s_wrong = s_wrong or ((v(sel$bit) gt mid) ne (final gt mid))
    if (final gt mid) ne (index eq $code)
      let select_errors = select_errors + 1
    end
    let index = index + 1
  end
  let last_move = vecmax(window*s_wrong*time)

  if first_move ge 1
    echo "error: no T bit moved at step $&step"
    let failed = failed + 1
  end
  let delay = last_move - first_move
  if delay gt decoder_delay
    let decoder_delay = delay
  end
  let step = step + 1
end

if decoder_delay le 0
  echo "error: decoder delay not found"
  let failed = failed + 1
end

let select_margin = (decoder_delay + 2e-9)/strobe_to_ph2d

if failed gt 0
  echo "error: $&failed measurements failed"
  quit 1
end

let gap_ns            = gap*1e9
let gap_rise_ns       = gap_rise*1e9
let gap_fall_ns       = gap_fall*1e9
let strobe_to_ph2d_ns = strobe_to_ph2d*1e9
let strobe_to_ph1d_ns = strobe_to_ph1d*1e9
let input_lead_ns     = input_lead*1e9
let dac_lead_ns       = dac_lead*1e9
let strobe_after_ns   = strobe_after*1e9
let complement_lag_ns = complement_lag*1e9
let phase2_window_ns  = phase2_window*1e9
let decoder_delay_ns  = decoder_delay*1e9

echo "gap_ns = $&gap_ns"
echo "gap_rise_ns = $&gap_rise_ns"
echo "gap_fall_ns = $&gap_fall_ns"
echo "strobe_to_ph2d_ns = $&strobe_to_ph2d_ns"
echo "strobe_to_ph1d_ns = $&strobe_to_ph1d_ns"
echo "input_lead_ns = $&input_lead_ns"
echo "dac_lead_ns = $&dac_lead_ns"
echo "strobe_after_ph1_ns = $&strobe_after_ns"
echo "complement_lag_ns = $&complement_lag_ns"
echo "phase2_window_ns = $&phase2_window_ns"
echo "decoder_delay_ns = $&decoder_delay_ns"
echo "select_margin = $&select_margin"
echo "order_errors = $&order_errors"
echo "select_errors = $&select_errors"
echo "clock_current_ua = $&clock_current_ua"
.endc

.end
