.. ---------------------------------------------------------------------------
.. design_review.rst
.. Plan review findings and their state
.. ---------------------------------------------------------------------------

Agrelta design review
=====================

1. Findings
-----------

The plan was reviewed before any circuit was drawn, by reading the
requirements and the plan and by hand calculation, with single-device
operating points for the two device facts behind findings 1 and 2. A second
reading of the plan added findings 11 to 13. Each finding below gives the
failing case, its severity, the fix taken into the design and the run that
covers it. The state column says what that run showed, in design runs of
``signoff sim`` at one corner at a time or in the sign-off run named in the
README. Every figure in it comes from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 20 14

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering run
     - State
   * - 1
     - A standard-threshold PMOS input pair at VCMI = VDD/3 needs its source
       above VDD at ss, 1.62 V, -40 C (threshold about 1.1 V), and phase 2
       lifts OTA1's input common mode by up to 0.1 V more.
     - high
     - pfet_01v8_lvt input pairs, VCMI = VDD/4, gain benches also at
       VCMI + 0.1 V.
     - ota1_gain, ota2_gain at slow_cold and VCMI + 0.1 V; conversion rows
       at slow_cold.
     - ota1_gain and ota2_gain met at tt, slow_cold and fast_hot in design
       runs (lowest 62.1 dB, ota2 low power, fast_hot); conversion at
       slow_cold is in signoff/pending
   * - 2
     - Standard-threshold transmission gates passing 0.7 V to 1.0 V at
       slow_cold are near 111 kOhm, so middle DAC codes, the summer reset,
       Cs2 and the CMFB refresh do not settle.
     - high
     - Every signal switch is an lvt transmission gate sized from its own
       node range at slow_cold.
     - switches bench; conversion rows at slow_cold.
     - switches bench at slow_cold: every switch within its limit, DAC gate
       979 Ohm against 1 kOhm
   * - 3
     - Comparator NMOS pairs at 0.81 V have too little overdrive at
       slow_cold, so outer trip points follow input common mode rather than
       the taps; the offset bench sees only the middle comparator.
     - high
     - nfet_01v8_lvt pairs; summer bottom plates reset P to N, U reset to
       VCMO.
     - quantizer bench: seven trip points at input common mode VDD/2 and
       VDD/2 +- 0.1 V.
     - comparator_offset met in 40 samples at slow_cold, worst 20.8 mV;
       quantizer bench trip points move by up to 18 mV with the input
       common mode at tt and 72 mV at slow_cold, so this finding is still
       open (design note 8)
   * - 4
     - Comparator gates and wiring load the summer, which lowers its gain
       by 9 % to 14 % and widens v1 past the +-0.4 V gain range.
     - medium
     - Summer units doubled to 500 / 1000 / 500 fF; threshold scale matched
       to the simulated gain within 3 %.
     - quantizer bench prints the gain; integrator histograms.
     - summer gain within 1.9 % of 1/4 at tt and slow_cold, but the trip
       points sit 1.22 times nominal at tt and up to 1.47 times at
       slow_cold (design note 8), so this finding is still open; v2 reached
       0.47 V at slow_cold
   * - 5
     - A ones counter on the select path is too slow at slow_cold and
       passes through wrong codes, so an end tap can drive Cs1 after PH2D.
     - medium
     - SEL from a two-level thermometer-to-one-hot decode with bubble
       suppression; the counter feeds DOUT only.
     - exhaustive logic test of 128 patterns; clock_gen bench select margin.
     - exhaustive decoder test passes in Icarus on the RTL and the gate
       netlist; clock_gen bench select margin 0.51 at tt
   * - 6
     - A .dc gain sweep leaves the SC-CMFB control node without a DC path.
     - medium
     - Gain from a clocked transient; loop benches hold the CMFB node at its
       settled level through a bench-only 1 GOhm path.
     - ota1_gain, ota2_gain, ota1_loop, ota2_loop.
     - all four benches run; every gain and margin row met at the three
       corners in design runs
   * - 7
     - Whole-circuit transients in series and faults on long benches break
       the CI time aim.
     - medium
     - Four concurrent whole-circuit runs; offset by bisection; faults on
       short benches; CI budget reset from a timed run.
     - CPU times recorded in the datasheet.
     - recorded in doc/cpu_time.rst and the datasheet; faults aim at the
       gain bench, the model bench and the logic bench
   * - 8
     - A configuration of kind models runs no DRC, LVS or extraction, so the
       drawn integrator and its layout fault are never checked.
     - high
     - The drawn cells get a configuration of kind analog.
     - analog configuration and its layout fault.
     - signoff/integrator1.toml SIGNOFF PASS in the CI run of a5d25ab,
       layout fault caught
   * - 9
     - A reset switch across Ci ties the OTA inputs to VCMO, out of the
       PMOS pair's range at slow_cold.
     - medium
     - Reset shorts the OTA outputs together and its inputs together.
     - startup bench with a reset pulse.
     - startup bench: 10 clocks at tt, reset pulse included
   * - 10
     - One 893 Ohm res_high_po unit per ladder step has 0.27 % sigma, about
       67 dB in the worst of 40 samples.
     - medium
     - Each ladder unit is a series-parallel array of separate instances.
     - model ladder-mismatch SNDR rows.
     - model bench, worst of 40 ladder samples 77.26 dB to 79.55 dB over the
       corners and modes (sim on commit 2d28b46), stretch rows met
   * - 11
     - A finer threshold string across ladder nodes 11 to 17 is in parallel
       with six ladder units and bends the DAC levels by 10 mV to 11 mV, a
       -41 dB third harmonic at -3 dBFS.
     - high
     - No string is placed in parallel with the DAC ladder. Where the
       thresholds need another scale, they come from a separate string
       across the reference rails.
     - quantizer bench; model SNDR rows with schematic DAC levels.
     - no resistor string other than the ladder touches the taps (read in
       spice/ladder.spice and spice/quantizer.spice); the model bench takes
       the dac_levels deck's levels and met the SNDR rows at every corner
       (sim on commit 2d28b46)
   * - 12
     - Phase margin read only at zero differential output misses the
       cascodes' change at +-0.4 V, where the common-mode margin can fall
       below 45 degrees.
     - medium
     - Loop benches bias the differential output at -0.4, 0 and +0.4 V with
       the CMFB settled at each, and print the lowest margin.
     - ota1_loop, ota2_loop.
     - ota1_loop and ota2_loop print the lowest margin over -0.4, 0 and
       +0.4 V; lowest common-mode margin 65.7 degrees (ota2, low power,
       slow_cold)
   * - 13
     - With ota1 and sc_integrator1 drawn as separate cells, the routes
       between them (virtual grounds included) are never drawn, checked or
       extracted.
     - high
     - integrator1 is drawn as one cell that places and routes both leaves,
       and DRC, LVS and extraction run on it.
     - analog configuration of integrator1.
     - signoff/integrator1.toml SIGNOFF PASS in the CI run of a5d25ab

2. Review of the first landing
------------------------------

The first landing, the whole modulator on transistors with every schematic
row met at tt, slow_cold and fast_hot, was reviewed by reading its netlists
and benches, by short ngspice runs between the blocks, and by a .noise run
of the first OTA. Six more findings came out of it. They are numbered on
from the plan review. The state column names the run that shows it. Figures
from ``signoff sim`` name the corner, and the README gives those of the
clean-clone CI run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 20 14

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering run
     - State
   * - 14
     - The comparators' precharge kicks ladder taps 12 and 16, which are
       also DAC taps, 0.1 ns to 0.2 ns before PH2 falls while Cs1 holds its
       DAC charge. Codes 3 and 4 moved by 0.6 mV at tt and 2.4 mV at
       slow_cold, which no bench at +-0.5 V sees.
     - fatal
     - A differential-difference preamplifier ahead of each StrongARM, and
       a separate threshold string for the comparator references, so that
       the ladder carries only the DAC taps.
     - dac_levels bench at each corner.
     - see section 3
   * - 15
     - The first OTA had 58 uV rms (fast) and 75 uV rms (low power) of
       in-band input noise at tt, 96 % flicker noise of the folding sinks,
       against 17 uV rms.
     - high
     - Sinks of four 4/9 um lvt units a side, stacked PMOS loads, VCN
       raised, CMFB refresh reference from a sink replica (design notes 11
       to 13).
     - ota1_noise in both modes at each corner and at the crossings.
     - 10.6 to 12.9 uV rms at tt, slow_cold and fast_hot on the schematic,
       11.7 / 10.8 uV rms at tt with the extracted ota1 and sc_integrator1,
       at most 15.3 uV rms at the crossings (doc/crossings.rst)
   * - 16
     - The extracted first integrator could not be measured: loops broken
       inside cells, a listed cell defined again from its schematic, and a
       bench probing nets inside ota1.
     - high
     - ota1, sc_integrator1 and the integrator1 assembly drawn by
       layout/integrator1.py and listed with their layouts. Loops are
       broken on pins (CMX to CMC, ota1 to sc_integrator1), no deck
       includes spice/integrator1.spice, and benches read pins only.
     - signoff/integrator1.toml (DRC, LVS, extraction, its gain row and
       layout fault); every ota1 row and the conversion rows in
       signoff/agrelta.toml.
     - SIGNOFF PASS of signoff/integrator1.toml in design runs; the
       README gives the CI run
   * - 17
     - Trip points at 1.22 times nominal (tt) to 1.47 times (slow_cold) and
       a worst comparator offset of 20.8 mV put v2 near 0.59 V in a
       whole-circuit run at slow_cold.
     - high
     - The preamplifiers of finding 14 and a threshold string whose step is
       matched to the loaded summer gain.
     - quantizer bench at each corner and at the crossings; v1 and v2
       peaks of every whole-circuit run.
     - see section 3
   * - 18
     - The start-up bench ran fast mode only, ramped RST_N with VDD, and
       passed a loop with its integrators stuck.
     - medium
     - Each mode its own run, RST_N held low through the ramp, and the
       DAC-mean and v1 activity conditions (design note 10).
     - startup bench at each corner; make startup-stuck.
     - stuck loop 33 clocks (fails), working loop 6 clocks at tt with the
       new first OTA on the schematic, design note 10
   * - 19
     - CI took 56 minutes and 394 CPU minutes, and the modulator command
       oversubscribes the cores.
     - medium
     - trtol 10 in the whole-circuit runs, each start-up mode its own run,
       time-outs from measured wall times.
     - doc/cpu_time.rst and the CI run.
     - trtol 10 compared at tt only; the 30-minute aim is unmet

3. State of findings 14 and 17
------------------------------

The preamplified comparators and the threshold string were run with
``signoff sim signoff/agrelta.toml BENCH --corner C --samples 0`` on the
schematic in fast mode. The table below gives the figures that findings 14
and 17 turn on.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - dac_levels, codes 3 and 4 from their taps
     - 0.09 mV
     - 0.07 mV
     - 0.04 mV
   * - dac_levels, worst level error (codes 0 and 7)
     - 0.50 mV
     - 0.70 mV
     - 0.58 mV
   * - dac_levels, bend from the best straight line (aim 0.1 mV)
     - 0.22 mV
     - 0.28 mV
     - 0.21 mV
   * - quantizer, worst scale error (aim about 2 %)
     - 0.43 %
     - 1.87 %
     - 1.39 %
   * - quantizer, common-mode shift over VDD/2 +- 0.1 V
     - 1.75 mV
     - 2.97 mV
     - 1.35 mV

The worst comparator offset of 40 samples at slow_cold is 10.64 mV at U.
The shift of codes 3 and 4 that finding 14 describes is gone, and the trip
points lie within 2 % of nominal at each corner, so finding 17's scale error
is mended. The remaining bend comes from the two rail codes and is listed in
signoff/pending (design note 17). The v1 and v2 peaks of the whole-circuit
runs are given in the README from the CI run.

4. State after the model
------------------------

The model bench (agrelta/sndr.py) runs its own block decks at each corner
and met every SNDR row with the schematic DAC levels and the worst of 40
comparator samples, 82.12 dB at worst (low power, tt), in design runs on
commit 2d28b46. The table below names the run that now covers the findings
that turn on the SNDR.

.. list-table::
   :header-rows: 1

   * - Finding
     - Covering run
     - State
   * - 14, DAC taps kicked by the comparators
     - dac_levels deck inside the model bench at each corner
     - levels within 0.5 mV of their taps, bend 0.18 mV at tt (aim 0.1 mV,
       listed in signoff/pending); SNDR rows met
   * - 15, first OTA noise
     - ota1_noise deck inside the model bench
     - 9.9 uV to 13.2 uV rms over the corners and modes, kT/C dominates the
       in-band estimate
   * - 17, trip points and swing
     - quantizer and quantizer_sample decks inside the model bench; v1 and
       v2 peaks of the model at -3 dBFS
     - nominal peaks 0.286 V (v1) and 0.147 V (v2) at tt; the
       low-power samples reach the 0.4 V clip at slow_cold, listed in
       signoff/pending
   * - 10, ladder unit matching
     - ladder taps of the 40 quantizer samples in the model bench
     - stretch rows met, 77.26 dB at worst

5. Crossings
------------

The table below gives the finding of the crossing runs (doc/crossings.rst).

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 20 14

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering run
     - State
   * - 20
     - 0.1 V chords passed the extracted first OTA at 50.99 dB at ff,
       1.62 V, 125 C, where +-0.4 V gives 49.6 dB.
     - medium
     - 20 mV end chords, VCN 53 mV lower.
     - ota1_gain at the crossings.
     - 54.47 dB (extracted)
