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
     - recorded in doc/cpu_time.rst
   * - 8
     - A configuration of kind models runs no DRC, LVS or extraction, so the
       drawn integrator and its layout fault are never checked.
     - high
     - The drawn cells get a configuration of kind analog.
     - analog configuration and its layout fault.
     - not built; listed in signoff/pending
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
     - model not built; listed in signoff/pending
   * - 11
     - A finer threshold string across ladder nodes 11 to 17 is in parallel
       with six ladder units and bends the DAC levels by 10 mV to 11 mV, a
       -41 dB third harmonic at -3 dBFS.
     - high
     - No string is placed in parallel with the DAC ladder. Where the
       thresholds need another scale, they come from a separate string
       across the reference rails.
     - quantizer bench; model SNDR rows with schematic DAC levels.
     - handled by design: no resistor string other than the ladder touches
       the taps, read in spice/ladder.spice and spice/quantizer.spice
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
     - not built; listed in signoff/pending
