* switches: on-resistance of every transmission-gate type across its node range

* ---------------------------------------------------------------------------
* switches.sp
* Transmission-gate on-resistance across node voltage
* ---------------------------------------------------------------------------
* Every cell is the real subcircuit with the gates under test held fully on.
* A 1 A small-signal current is pushed into a node that only the switch
* chain reaches, so the AC voltage across each switch is its on-resistance
* at the operating point. No DC current flows, so both ends of a switch sit
* at the swept level.

* ===========================================================================
* Levels
* ===========================================================================
* Signal nodes are swept from 0.2 V to 1.6 V, which covers VDD/2 +- 0.1 V
* of common mode with +-0.5 V a side at every corner. Nodes on VCMI are
* swept over VDD/4 +- 0.1 V.

VDD  vdd        0   {vdd}
VSIG sig_source 0   0.9
VCMI cmi_source 0   {vdd / 4}
VCMO cmo_source 0   {vdd / 2}

* Gates fully on or off through a driver's 100 Ohm
VON  on_source  0   {vdd}
RON  on_source  on  100
ROFF off        0   100

* ===========================================================================
* DAC switches, one instance for each code
* ===========================================================================
* All tap pins of an instance share one node and only its own SEL is high,
* so each instance has exactly one switch on DACP and one on DACN.

RDAC0  sig_source dactap0 1k
XDAC0  dactap0 dactap0 dactap0 dactap0 dactap0 dactap0 dactap0 dactap0
+ on off off off off off off off on dacp0 dacn0 vdd 0 dac_switches
IDACP0 0 dacp0 dc 0 ac 1
IDACN0 0 dacn0 dc 0 ac 1

RDAC1  sig_source dactap1 1k
XDAC1  dactap1 dactap1 dactap1 dactap1 dactap1 dactap1 dactap1 dactap1
+ off on off off off off off off on dacp1 dacn1 vdd 0 dac_switches
IDACP1 0 dacp1 dc 0 ac 1
IDACN1 0 dacn1 dc 0 ac 1

RDAC2  sig_source dactap2 1k
XDAC2  dactap2 dactap2 dactap2 dactap2 dactap2 dactap2 dactap2 dactap2
+ off off on off off off off off on dacp2 dacn2 vdd 0 dac_switches
IDACP2 0 dacp2 dc 0 ac 1
IDACN2 0 dacn2 dc 0 ac 1

RDAC3  sig_source dactap3 1k
XDAC3  dactap3 dactap3 dactap3 dactap3 dactap3 dactap3 dactap3 dactap3
+ off off off on off off off off on dacp3 dacn3 vdd 0 dac_switches
IDACP3 0 dacp3 dc 0 ac 1
IDACN3 0 dacn3 dc 0 ac 1

RDAC4  sig_source dactap4 1k
XDAC4  dactap4 dactap4 dactap4 dactap4 dactap4 dactap4 dactap4 dactap4
+ off off off off on off off off on dacp4 dacn4 vdd 0 dac_switches
IDACP4 0 dacp4 dc 0 ac 1
IDACN4 0 dacn4 dc 0 ac 1

RDAC5  sig_source dactap5 1k
XDAC5  dactap5 dactap5 dactap5 dactap5 dactap5 dactap5 dactap5 dactap5
+ off off off off off on off off on dacp5 dacn5 vdd 0 dac_switches
IDACP5 0 dacp5 dc 0 ac 1
IDACN5 0 dacn5 dc 0 ac 1

RDAC6  sig_source dactap6 1k
XDAC6  dactap6 dactap6 dactap6 dactap6 dactap6 dactap6 dactap6 dactap6
+ off off off off off off on off on dacp6 dacn6 vdd 0 dac_switches
IDACP6 0 dacp6 dc 0 ac 1
IDACN6 0 dacn6 dc 0 ac 1

RDAC7  sig_source dactap7 1k
XDAC7  dactap7 dactap7 dactap7 dactap7 dactap7 dactap7 dactap7 dactap7
+ off off off off off off off on on dacp7 dacn7 vdd 0 dac_switches
IDACP7 0 dacp7 dc 0 ac 1
IDACN7 0 dacn7 dc 0 ac 1

* ===========================================================================
* First integrator
* ===========================================================================
* Sampling and both top-plate phases are on together, so the current into
* each OTA input runs through the phase-2 and then the phase-1 top-plate
* gate to VCMI. The reset gates stay off, and the OTA outputs are tied to
* VCMO through 100 kOhm only to define them.

RI1P  sig_source i1inp   1k
RI1N  sig_source i1inn   1k
RI1C  cmi_source i1vcmi  1k
RI1M  cmo_source i1vcmo  1k
RI1OP cmo_source i1outp  100k
RI1ON cmo_source i1outn  100k
XINT1 i1inp i1inn i1botp i1botn i1vcmi i1vcmo i1otan i1otap i1outp i1outn
+ on off on off on off off on off on vdd 0 sc_integrator1
II1BP 0 i1botp dc 0 ac 1
II1BN 0 i1botn dc 0 ac 1
II1TP 0 i1otap dc 0 ac 1
II1TN 0 i1otan dc 0 ac 1

* ===========================================================================
* Second integrator
* ===========================================================================
* With sampling and the plate short on together, the current into V1N runs
* through the N sampling gate, the short and the P sampling gate to V1P.

RI2P  sig_source i2v1p   1k
RI2C  cmi_source i2vcmi  1k
RI2M  cmo_source i2vcmo  1k
RI2OP cmo_source i2outp  100k
RI2ON cmo_source i2outn  100k
XINT2 i2v1p i2v1n i2vcmi i2vcmo i2otan i2otap i2outp i2outn
+ on off on off on off on off off on off on vdd 0 sc_integrator2
II2V  0 i2v1n  dc 0 ac 1
II2TP 0 i2otap dc 0 ac 1
II2TN 0 i2otan dc 0 ac 1

* ===========================================================================
* Summer
* ===========================================================================
* Tracking and the plate resets run from PH2D in opposite senses, and the
* sum node reset from PH2. XSUMN has every phase and complement high, so
* only the n device of every gate conducts, and XSUMP has all low for the
* p devices.
* A gate's on-resistance is that of its two halves in parallel. Each input
* pin but XP reaches a driven node through its gates, XN over the X plate
* short, the v1 and v2 pins and the sum nodes over VCMO.

RSNX   sig_source snxp    1k
RSNM   sig_source snvcmo  1k
XSUMN snxp snxn snv1p snv1n snv2p snv2n snvcmo snup snun
+ off off off off on on on on vdd 0 summer
ISNXN  0 snxn   dc 0 ac 1
ISNV1P 0 snv1p  dc 0 ac 1
ISNV1N 0 snv1n  dc 0 ac 1
ISNV2P 0 snv2p  dc 0 ac 1
ISNV2N 0 snv2n  dc 0 ac 1
ISNUP  0 snup   dc 0 ac 1
ISNUN  0 snun   dc 0 ac 1

RSPX   sig_source spxp    1k
RSPM   sig_source spvcmo  1k
XSUMP spxp spxn spv1p spv1n spv2p spv2n spvcmo spup spun
+ off off off off off off off off vdd 0 summer
ISPXN  0 spxn   dc 0 ac 1
ISPV1P 0 spv1p  dc 0 ac 1
ISPV1N 0 spv1n  dc 0 ac 1
ISPV2P 0 spv2p  dc 0 ac 1
ISPV2N 0 spv2n  dc 0 ac 1
ISPUP  0 spup   dc 0 ac 1
ISPUN  0 spun   dc 0 ac 1

* ===========================================================================
* Common-mode feedback of both OTAs
* ===========================================================================
* Bias pins hold every amplifier device off, so each output reaches VCMO
* only through its CMFB gates and refresh node. The gates on the CMX side
* are the same size and are not read.

RC1M  sig_source c1vcmo  1k
RC1I  cmi_source c1in    1k
XOTA1 c1in c1in c1outp c1outn c1cm c1cm c1vcmo vdd vdd 0 0 on off on off off on vdd 0 ota1
IC1P  0 c1outp dc 0 ac 1
IC1N  0 c1outn dc 0 ac 1

RC2M  sig_source c2vcmo  1k
RC2I  cmi_source c2in    1k
XOTA2 c2in c2in c2outp c2outn c2vcmo vdd vdd 0 0 on off on off off on vdd 0 ota2
IC2P  0 c2outp dc 0 ac 1
IC2N  0 c2outn dc 0 ac 1


.control
set num_threads=1

* ===========================================================================
* Limits
* ===========================================================================
* A switch must settle its capacitor in ten time constants within the
* 140 ns fast-mode phase, so its limit is 14 ns over that capacitance:
*   dac           1 kOhm, set by the ladder settling budget
*   int1_sample   Cs1 with bottom plate, 1.03 pF, less the 1 kOhm source
*   int1_top      Cs1, 1.03 pF
*   int2_bottom   Cs2 with bottom plate, 0.26 pF
*   int2_top      Cs2, 0.26 pF
*   summer_track  two v1 units, 1 pF
*   summer_plate  two v1 units, 1 pF
*   summer_reset  the whole sum node, 2 pF
*   cmfb          ota1 refresh and sense capacitors, 0.39 pF
let limit = vector(10) * 0
let limit[1] = 1e3
let limit[2] = 14e-9 / 1.03e-12 - 1e3
let limit[3] = 14e-9 / 1.03e-12
let limit[4] = 14e-9 / 0.26e-12
let limit[5] = 14e-9 / 0.26e-12
let limit[6] = 14e-9 / 1e-12
let limit[7] = 14e-9 / 1e-12
let limit[8] = 14e-9 / 2e-12
let limit[9] = 14e-9 / 0.39e-12
let worst       = vector(10) * 0
let worst_level = vector(10) * 0
let supply      = 0
let step        = 0
let level       = 0
let cmi         = 0

* ===========================================================================
* Sweep
* ===========================================================================
* Fifteen levels. Each one is an operating point and a 1 Hz small-signal
* run, at which every capacitor is open.
op
let const.supply = v(vdd)
repeat 15
  let const.level = 0.2 + 0.1 * const.step
  let const.cmi   = const.supply / 4 - 0.1 + 0.2 * const.step / 14
  set level = "$&const.level"
  set cmi   = "$&const.cmi"
  alter vsig dc = $level
  alter vcmi dc = $cmi
  ac lin 1 1 1

  let ron = vector(16) * 0
  let ron[0] = real(v(dacp0) - v(dactap0))
  let ron[1] = real(v(dacn0) - v(dactap0))
  let ron[2] = real(v(dacp1) - v(dactap1))
  let ron[3] = real(v(dacn1) - v(dactap1))
  let ron[4] = real(v(dacp2) - v(dactap2))
  let ron[5] = real(v(dacn2) - v(dactap2))
  let ron[6] = real(v(dacp3) - v(dactap3))
  let ron[7] = real(v(dacn3) - v(dactap3))
  let ron[8] = real(v(dacp4) - v(dactap4))
  let ron[9] = real(v(dacn4) - v(dactap4))
  let ron[10] = real(v(dacp5) - v(dactap5))
  let ron[11] = real(v(dacn5) - v(dactap5))
  let ron[12] = real(v(dacp6) - v(dactap6))
  let ron[13] = real(v(dacn6) - v(dactap6))
  let ron[14] = real(v(dacp7) - v(dactap7))
  let ron[15] = real(v(dacn7) - v(dactap7))
  if vecmax(ron) > const.worst[1]
    let const.worst[1] = vecmax(ron)
    let const.worst_level[1] = const.level
  end

  let ron = vector(2) * 0
  let ron[0] = real(v(i1botp) - v(i1inp))
  let ron[1] = real(v(i1botn) - v(i1inn))
  if vecmax(ron) > const.worst[2]
    let const.worst[2] = vecmax(ron)
    let const.worst_level[2] = const.level
  end

  let ron = vector(4) * 0
  let ron[0] = real(v(xint1.topp) - v(i1vcmi))
  let ron[1] = real(v(xint1.topn) - v(i1vcmi))
  let ron[2] = real(v(i1otap) - v(xint1.topp))
  let ron[3] = real(v(i1otan) - v(xint1.topn))
  if vecmax(ron) > const.worst[3]
    let const.worst[3] = vecmax(ron)
    let const.worst_level[3] = const.cmi
  end

  let ron = vector(3) * 0
  let ron[0] = real(v(i2v1n) - v(xint2.botn))
  let ron[1] = real(v(xint2.botn) - v(xint2.botp))
  let ron[2] = real(v(xint2.botp) - v(i2v1p))
  if vecmax(ron) > const.worst[4]
    let const.worst[4] = vecmax(ron)
    let const.worst_level[4] = const.level
  end

  let ron = vector(4) * 0
  let ron[0] = real(v(xint2.topp) - v(i2vcmi))
  let ron[1] = real(v(xint2.topn) - v(i2vcmi))
  let ron[2] = real(v(i2otap) - v(xint2.topp))
  let ron[3] = real(v(i2otan) - v(xint2.topn))
  if vecmax(ron) > const.worst[5]
    let const.worst[5] = vecmax(ron)
    let const.worst_level[5] = const.cmi
  end

  let ron = vector(6) * 0
  let ron[0] = real(1 / (1 / real(v(snxn) - v(xsumn.bxn)) + 1 / real(v(spxn) - v(xsump.bxn))))
  let ron[1] = real(1 / (1 / real(v(xsumn.bxp) - v(snxp)) + 1 / real(v(xsump.bxp) - v(spxp))))
  let ron[2] = real(1 / (1 / real(v(snv1p) - v(xsumn.bv1p)) + 1 / real(v(spv1p) - v(xsump.bv1p))))
  let ron[3] = real(1 / (1 / real(v(snv1n) - v(xsumn.bv1n)) + 1 / real(v(spv1n) - v(xsump.bv1n))))
  let ron[4] = real(1 / (1 / real(v(snv2p) - v(xsumn.bv2p)) + 1 / real(v(spv2p) - v(xsump.bv2p))))
  let ron[5] = real(1 / (1 / real(v(snv2n) - v(xsumn.bv2n)) + 1 / real(v(spv2n) - v(xsump.bv2n))))
  if vecmax(ron) > const.worst[6]
    let const.worst[6] = vecmax(ron)
    let const.worst_level[6] = const.level
  end

  let ron = vector(5) * 0
  let ron[0] = real(1 / (1 / real(v(xsumn.bxn) - v(xsumn.bxp)) + 1 / real(v(xsump.bxn) - v(xsump.bxp))))
  let ron[1] = real(1 / (1 / real(v(xsumn.bv1p) - v(snvcmo)) + 1 / real(v(xsump.bv1p) - v(spvcmo))))
  let ron[2] = real(1 / (1 / real(v(xsumn.bv1n) - v(snvcmo)) + 1 / real(v(xsump.bv1n) - v(spvcmo))))
  let ron[3] = real(1 / (1 / real(v(xsumn.bv2p) - v(snvcmo)) + 1 / real(v(xsump.bv2p) - v(spvcmo))))
  let ron[4] = real(1 / (1 / real(v(xsumn.bv2n) - v(snvcmo)) + 1 / real(v(xsump.bv2n) - v(spvcmo))))
  if vecmax(ron) > const.worst[7]
    let const.worst[7] = vecmax(ron)
    let const.worst_level[7] = const.level
  end

  let ron = vector(2) * 0
  let ron[0] = real(1 / (1 / real(v(snup) - v(snvcmo)) + 1 / real(v(spup) - v(spvcmo))))
  let ron[1] = real(1 / (1 / real(v(snun) - v(snvcmo)) + 1 / real(v(spun) - v(spvcmo))))
  if vecmax(ron) > const.worst[8]
    let const.worst[8] = vecmax(ron)
    let const.worst_level[8] = const.level
  end

  * ota1's refresh nodes are inside the drawn cell, so each of its chains
  * of two equal switches is read from pin to pin and halved
  let ron = vector(6) * 0
  let ron[0] = real(v(c1outp) - v(c1vcmo)) / 2
  let ron[1] = real(v(c1outn) - v(c1vcmo)) / 2
  let ron[2] = real(v(c2outp) - v(xota2.xcmf.rfp))
  let ron[3] = real(v(c2outn) - v(xota2.xcmf.rfn))
  let ron[4] = real(v(xota2.xcmf.rfp) - v(c2vcmo))
  let ron[5] = real(v(xota2.xcmf.rfn) - v(c2vcmo))
  if vecmax(ron) > const.worst[9]
    let const.worst[9] = vecmax(ron)
    let const.worst_level[9] = const.level
  end

  let const.step = const.step + 1
end

* ===========================================================================
* Figures
* ===========================================================================
let over_limit = 0
let overall = 0

let ron_max   = const.worst[1]
let ron_limit = const.limit[1]
let ron_level = const.worst_level[1]
echo "ron_max_ohm_dac = $&ron_max"
echo "ron_limit_ohm_dac = $&ron_limit"
echo "ron_level_v_dac = $&ron_level"

let ron_max   = const.worst[2]
let ron_limit = const.limit[2]
let ron_level = const.worst_level[2]
echo "ron_max_ohm_int1_sample = $&ron_max"
echo "ron_limit_ohm_int1_sample = $&ron_limit"
echo "ron_level_v_int1_sample = $&ron_level"

let ron_max   = const.worst[3]
let ron_limit = const.limit[3]
let ron_level = const.worst_level[3]
echo "ron_max_ohm_int1_top = $&ron_max"
echo "ron_limit_ohm_int1_top = $&ron_limit"
echo "ron_level_v_int1_top = $&ron_level"

let ron_max   = const.worst[4]
let ron_limit = const.limit[4]
let ron_level = const.worst_level[4]
echo "ron_max_ohm_int2_bottom = $&ron_max"
echo "ron_limit_ohm_int2_bottom = $&ron_limit"
echo "ron_level_v_int2_bottom = $&ron_level"

let ron_max   = const.worst[5]
let ron_limit = const.limit[5]
let ron_level = const.worst_level[5]
echo "ron_max_ohm_int2_top = $&ron_max"
echo "ron_limit_ohm_int2_top = $&ron_limit"
echo "ron_level_v_int2_top = $&ron_level"

let ron_max   = const.worst[6]
let ron_limit = const.limit[6]
let ron_level = const.worst_level[6]
echo "ron_max_ohm_summer_track = $&ron_max"
echo "ron_limit_ohm_summer_track = $&ron_limit"
echo "ron_level_v_summer_track = $&ron_level"

let ron_max   = const.worst[7]
let ron_limit = const.limit[7]
let ron_level = const.worst_level[7]
echo "ron_max_ohm_summer_plate = $&ron_max"
echo "ron_limit_ohm_summer_plate = $&ron_limit"
echo "ron_level_v_summer_plate = $&ron_level"

let ron_max   = const.worst[8]
let ron_limit = const.limit[8]
let ron_level = const.worst_level[8]
echo "ron_max_ohm_summer_reset = $&ron_max"
echo "ron_limit_ohm_summer_reset = $&ron_limit"
echo "ron_level_v_summer_reset = $&ron_level"

let ron_max   = const.worst[9]
let ron_limit = const.limit[9]
let ron_level = const.worst_level[9]
echo "ron_max_ohm_cmfb = $&ron_max"
echo "ron_limit_ohm_cmfb = $&ron_limit"
echo "ron_level_v_cmfb = $&ron_level"

foreach index 1 2 3 4 5 6 7 8 9
  if const.worst[$index] > const.limit[$index]
    let over_limit = over_limit + 1
  end
  if const.worst[$index] > overall
    let overall = const.worst[$index]
  end
end
echo "ron_max_ohm = $&overall"
echo "switches_over_limit = $&over_limit"
.endc
.end
