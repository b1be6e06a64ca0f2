* ladder_mismatch: DAC level and threshold errors of one reference sample

* ---------------------------------------------------------------------------
* ladder_mismatch.sp
* DAC level errors of the ladder, threshold errors of the string
* ---------------------------------------------------------------------------
* The rails are driven through 10 Ohm as in the whole circuit, and the
* errors are taken against the span measured at the ladder's own pins.

VRP  vrp_source 0 {vrefp}
RRP  vrp_source vrefp 10
VRN  vrn_source 0 {vrefn}
RRN  vrn_source vrefn 10

XLAD vrefp vrefn n4 n8 n11 n12 n13 n14 n15 n16 n17 n20 n24 0 ladder
XTHR vrefp vrefn r11 r12 r13 r14 r15 r16 r17 0 threshold_string

.control
set num_threads=1
op

* DAC levels, code k between taps 4k and 28 - 4k
let span = v(vrefp) - v(vrefn)
let taps = vector(8)
let taps[0] = v(vrefn)
let taps[1] = v(n4)
let taps[2] = v(n8)
let taps[3] = v(n12)
let taps[4] = v(n16)
let taps[5] = v(n20)
let taps[6] = v(n24)
let taps[7] = v(vrefp)
let worst_level = 0
let k = 0
while k < 8
  let level = taps[k] - taps[7 - k]
  let error = abs(level - span * (2 * k - 7) / 7)
  if error > worst_level
    let worst_level = error
  end
  let k = k + 1
end

* Comparator references, comparator j between string taps 10 + j and
* 18 - j, whose step is 0.875 of the ladder's
let refs = vector(9)
let refs[1] = v(r11)
let refs[2] = v(r12)
let refs[3] = v(r13)
let refs[4] = v(r14)
let refs[5] = v(r15)
let refs[6] = v(r16)
let refs[7] = v(r17)
let worst_threshold = 0
let j = 1
while j < 8
  let threshold = refs[j] - refs[8 - j]
  let error = abs(threshold - 0.875 * span * (2 * j - 8) / 28)
  if error > worst_threshold
    let worst_threshold = error
  end
  let j = j + 1
end

let level_error_uv     = worst_level * 1e6
let threshold_error_uv = worst_threshold * 1e6
echo "level_error_uv = $&level_error_uv"
echo "threshold_error_uv = $&threshold_error_uv"
.endc
.end
