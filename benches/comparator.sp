* comparator: input offset of the middle comparator by bisection

* ---------------------------------------------------------------------------
* comparator.sp
* Offset, polarity and decision delay of one comparator
* ---------------------------------------------------------------------------

.param vin      = 0
.param vstep    = 0
.param polarity = 0
.param strobe   = 5n
.param period   = 80n

* ===========================================================================
* Sources
* ===========================================================================

VDD  vdd           0      {vdd}
VRP  vrp_source    0      {vrefp}
RRP  vrp_source    vrefp  10
VRN  vrn_source    0      {vrefn}
RRN  vrn_source    vrefn  10

* Differential input about VDD/2, 1 kOhm a side, stepped by vstep 10 ns
* after the first strobe for the delay run, so that the preamplifier has
* most of a clock to settle before the second strobe
VIP  inp_source    0      PWL(0 {vdd / 2 + vin / 2} {strobe + 10n} {vdd / 2 + vin / 2} {strobe + 11n} {vdd / 2 + vin / 2 + vstep / 2})
RIP  inp_source    inp    1k
VIN  inn_source    0      PWL(0 {vdd / 2 - vin / 2} {strobe + 10n} {vdd / 2 - vin / 2} {strobe + 11n} {vdd / 2 - vin / 2 - vstep / 2})
RIN  inn_source    inn    1k

* Preamplifier bias from the bias cell in fast mode
VBS  bias_source   0      {vdd}
IBS  bias_source   ibias  10u
XBIAS ibias 0 vbp vcp vcn vbn vdd 0 bias

VST  strobe_source 0      PULSE(0 {vdd} {strobe} 1n 1n {period / 2} {period})
RST  strobe_source strobe 100

* The polarity comparator is strobed only in its own runs, so that it kicks
* nothing back onto the shared inputs during the search.
VSP  check_source  0      PULSE(0 {vdd * polarity} {strobe} 1n 1n {period / 2} {period})
RSP  check_source  check  100

* ===========================================================================
* Comparator and its neighbours
* ===========================================================================
* Both reference inputs sit on threshold tap 14, as in the quantizer. The
* summer's 2 pF per side stands at each input, and T drives the tap decoder
* with the thermometer code held at 3. RST is held low.

XREF vrefp vrefn r11 r12 r13 r14 r15 r16 r17 0 threshold_string
CUP  inp 0 2p
CUN  inn 0 2p

XDUT inp inn r14 r14 vbn strobe 0 t vdd 0 comparator
XDEC vdd vdd vdd t 0 0 0 0 vdd sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+    dout0 dout1 dout2 rst_sync_n hold_sync_n vdd 0 tap_decoder

* Polarity check: threshold near +1/7 V from taps 16 and 12
XPOL inp inn r16 r12 vbn check 0 tcheck vdd 0 comparator
XPLD tcheck 0 0 vdd vdd tcheck_load sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save v(t) v(tcheck) v(strobe) v(vdd)

* ===========================================================================
* Bisection
* ===========================================================================
* Vectors live in their own plot, so the search state is kept in variables.
* One strobe a step, with T taken at the end of the run, 25 ns after the
* strobe edge.

* Ends of the window must give opposite decisions
alterparam vin = -0.1
reset
tran 0.05n 30n
let tval = v(t)[length(v(t)) - 1]
let half = v(vdd)[0] / 2
set half = "$&half"
if tval > $half
  echo "error: offset below -100 mV"
  quit 1
end

alterparam vin = 0.1
reset
tran 0.05n 30n
let tval = v(t)[length(v(t)) - 1]
if tval < $half
  echo "error: offset above +100 mV"
  quit 1
end

set low  = -0.1
set high = 0.1
repeat 10
  let middle = ($low + $high) / 2
  set middle = "$&middle"
  alterparam vin = $middle
  reset
  tran 0.05n 30n
  let tval = v(t)[length(v(t)) - 1]
  if tval > $half
    set high = $middle
  else
    set low = $middle
  end
end
let offset = ($low + $high) / 2
set offset = "$&offset"
let offset_mv = abs($offset) * 1000
set offset_mv = "$&offset_mv"

* ===========================================================================
* Polarity
* ===========================================================================
* T must be high only when INP - INN exceeds REFP - REFN, near 1/7 V.

alterparam polarity = 1
foreach level 0.05 0.25
  alterparam vin = $level
  reset
  tran 0.05n 30n
  let tval = v(tcheck)[length(v(tcheck)) - 1]
  if $level > 0.1
    if tval < $half
      echo "error: T low with the input above the reference difference"
      quit 1
    end
  else
    if tval > $half
      echo "error: T high with the input below the reference difference"
      quit 1
    end
  end
end
alterparam polarity = 0

* ===========================================================================
* Decision delay at 1 mV overdrive
* ===========================================================================
* The first strobe at offset - 1 mV clears T, the second at offset + 1 mV
* sets it.

let start = $offset - 0.001
set start = "$&start"
alterparam vin = $start
alterparam vstep = 0.002
reset
tran 0.05n 160n
let delay = -1
meas tran delay trig v(strobe) val=$half td=80n rise=1 targ v(t) val=$half td=80n rise=1
if delay < 0
  echo "error: no decision at 1 mV overdrive"
  quit 1
end
let delay_ns = delay * 1e9

echo "offset_mv = $offset_mv"
echo "delay_ns = $&delay_ns"
.endc
.end
