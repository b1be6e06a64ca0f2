.. ---------------------------------------------------------------------------
.. datasheet.rst
.. Agrelta modulator datasheet
.. ---------------------------------------------------------------------------

Agrelta datasheet
=================

1. Description
--------------

Agrelta is a second-order, input-feedforward, 3-bit switched-capacitor
delta-sigma modulator on the SKY130 1.8 V devices, for bridge and shunt
sensor signals. It converts a ±1.0 V differential input at an oversampling
ratio of 64 in a fast mode (25 kHz band, 3.2 MHz clock) or a low-power mode
(6.25 kHz band, 0.8 MHz clock, OTA bias cut by four) chosen by the static
pin LP. Two delaying integrators with unity coefficients feed a passive
summer that adds the input and the two integrator outputs in the ratio
1 : 2 : 1. Seven preamplified StrongARM comparators quantise the sum, and a
28-unit res_high_po ladder returns the decision to the first integrator.
Because the input reaches the quantizer directly, the integrators carry
only shaped quantization error and the OTAs need only a ±0.4 V differential
swing.

The block diagram is shown below.

.. code-block:: text

   INP, INN ──┬────────────────────────────────────────────┐ x (1)
              │  ┌─────────────┐ v1  ┌─────────────┐ v2  ┌─▼──────┐  U  ┌────────────┐
              └─►│ integrator1 ├──┬─►│ integrator2 ├────►│ summer ├────►│ comparator │
                 └──────▲──────┘  │  └─────────────┘ (1) │ 1:2:1  │     │ x 7        │
                        │         └───────────────────────►        │     └─────┬──────┘
                        │ DACP, DACN                  (2)  └────────┘           │ T1..T7
                 ┌──────┴───────┐   taps   ┌────────┐                   ┌──────▼──────┐
                 │ dac_switches │◄─────────┤ ladder │                   │ tap_decoder ├──► DOUT[2:0]
                 └──────▲───────┘          └────────┘                   └──────┬──────┘
                        └──────────────── SEL0..SEL7 ──────────────────────────┘

2. Pins
-------

The top cell ``agrelta`` has the pins in the table below.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.62 V to 1.98 V
   * - INP, INN
     - analog in
     - ±1.0 V differential full scale, common mode VDD/2 ± 0.1 V, source
       1 kOhm per side or less
   * - VREFP, VREFN
     - analog in
     - DAC reference rails, VREFP - VREFN = 1.0 V, centred on VDD/2
   * - IBIAS
     - analog in
     - 10 uA master bias current into the pin
   * - CLK
     - digital in
     - 3.2 MHz or 0.8 MHz, 50 % duty, phase 1 while high
   * - LP
     - digital in
     - static, high selects low-power mode
   * - RST_N
     - digital in
     - low resets the loop at once; its release is synchronised to the
       rising CLK edge, so it may rise at any time (section 2.1)
   * - DOUT0 to DOUT2
     - digital out
     - binary code k = 0 to 7 of the level (2k - 7)/7 of the reference span
       that was fed back, updated on each rising CLK edge

2.1 Reset
~~~~~~~~~

RST_N low resets the loop at once, and its release is passed through four
flip-flops of the tap decoder on the rising CLK edge, so RST_N may rise at
any instant and the loop always leaves reset at a rising edge, clear of the
strobe on the falling edge. The release comes in two steps, given in the
table below. Between them the CMFB of each OTA settles the output common
mode while the differential state is still held, because the clamps and
the CMFB presets of the common-mode reset leave VCMO up to 0.1 V off VDD/2
while they are on.

.. list-table::
   :header-rows: 1

   * - Line
     - While asserted
     - Released at
   * - RST (common-mode reset)
     - each OTA's outputs clamped to VCMO, each CMFB control at its
       balance level (VREF, VBN)
     - the second rising CLK edge after RST_N rises
   * - HOLD (loop hold)
     - each OTA's outputs shorted P to N, its inputs shorted and clamped to
       VCMI, the comparator latches at 0, DOUT at 0
     - the fourth rising CLK edge after RST_N rises

DOUT shows the first decision at the fifth rising edge after RST_N rises.
RST_N must be held low while VDD ramps up. The startup bench ramps VDD in
1 us with RST_N low and raises RST_N 1.25 clocks after the ramp ends, so
the minimum reset time after the supply is up is 1.25 clocks plus the four
synchroniser edges.

3. Operating conditions
-----------------------

Every figure below holds over the conditions in this table. The corners of
the sign-off are tt (1.8 V, 27 C), slow_cold (ss devices, 1.62 V, -40 C,
high R and C) and fast_hot (ff devices, 1.98 V, 125 C, low R and C).

.. list-table::
   :header-rows: 1

   * - Condition
     - Minimum
     - Typical
     - Maximum
   * - Supply VDD
     - 1.62 V
     - 1.8 V
     - 1.98 V
   * - Temperature
     - -40 C
     - 27 C
     - 125 C
   * - Clock, fast mode
     -
     - 3.2 MHz
     -
   * - Clock, low-power mode
     -
     - 0.8 MHz
     -
   * - Reference span VREFP - VREFN
     -
     - 1.0 V
     -
   * - Master bias into IBIAS
     -
     - 10 uA
     -

4. Electrical characteristics
-----------------------------

The table below gives every row of the specification with its worst figure
over the three corners, from the clean-clone CI run of commit be82038
(``signoff run signoff/agrelta.toml``, SIGNOFF PASS for both
configurations, 66 minutes on 8 cores). The source column says whether the
figure comes from the model, the schematic or the extracted first
integrator. "extracted" means ota1, sc_integrator1 and the integrator1
assembly from their layouts (capacitance only) with every other cell from
its schematic.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 10 38

   * - Row
     - Limit
     - Worst
     - Unit
     - Source
   * - sndr_fast
     - >= 74
     - 83.25 (tt)
     - dB
     - model, 84.51 slow_cold, 84.81 fast_hot
   * - sndr_low_power
     - >= 74
     - 82.72 (tt)
     - dB
     - model, 83.83 slow_cold, 84.62 fast_hot
   * - sndr_fast_ladder_mismatch (stretch)
     - >= 74
     - 78.65 (fast_hot)
     - dB
     - model
   * - sndr_low_power_ladder_mismatch (stretch)
     - >= 74
     - 78.70 (fast_hot)
     - dB
     - model
   * - model_agreement_fast
     - <= 5
     - 0.206 (fast_hot)
     - mV
     - model against extracted, modulator bench
   * - model_agreement_low_power
     - <= 5
     - 0.206 (fast_hot)
     - mV
     - model against extracted, modulator bench
   * - conversion_fast, conversion_fast_typical
     - <= 10
     - 0.618 (tt)
     - mV
     - extracted
   * - conversion_low_power, conversion_low_power_typical
     - <= 10
     - 0.618 (fast_hot)
     - mV
     - extracted
   * - startup
     - <= 32
     - 6
     - clocks
     - extracted, every corner and mode
   * - power_fast (and its 0.35 mW stretch)
     - <= 0.5
     - 0.2015 (tt)
     - mW
     - extracted
   * - power_low_power
     - <= 0.2
     - 0.0963 (tt)
     - mW
     - extracted
   * - ota1_gain_fast, ota1_gain_low_power
     - >= 50
     - 61.90, 59.67 (fast_hot)
     - dB
     - extracted, 20 mV chords at the ends of +-0.4 V
   * - ota2_gain_fast, ota2_gain_low_power
     - >= 50
     - 60.81, 62.47 (fast_hot)
     - dB
     - schematic, 0.1 V chords
   * - ota1 phase margins, differential and common mode
     - >= 60, >= 45
     - 83.5, 84.6
     - deg
     - extracted
   * - ota2 phase margins, differential and common mode
     - >= 60, >= 45
     - 86.2, 66.2
     - deg
     - schematic
   * - ota1_gain_mismatch_fast, ota1_gain_mismatch_low_power
     - >= 45
     - 65.18, 61.42
     - dB
     - extracted, 40 samples at slow_cold
   * - comparator_offset
     - <= 40
     - 10.64
     - mV
     - schematic, 40 samples at slow_cold
   * - logic_bench, logic_reset
     - 0, 0
     - 0, 0
     - checks, bits
     - RTL in Icarus
   * - flow_violations
     - 0
     - 0
     - markers
     - stock OpenROAD flow
   * - flow setup and hold slack, slow corner
     - >= 0
     - 0.6018, 0.6835
     - ns
     - stock OpenROAD flow, 5 % derate
   * - flow setup and hold slack, fast corner
     - >= 0
     - 1.5165, 0.2179
     - ns
     - stock OpenROAD flow, 5 % derate

The README's results table follows the same run. signoff/pending lists
what is still open.

5. Resolution
-------------

The SNDR rows come from the behavioural model of agrelta/model.py, run by
the model bench at each corner for a -3 dBFS tone in bin 67 of 65536 points
(Hann window, bins 0 to 2 out, the tone and two bins either side as signal,
every other bin up to 512 as noise and distortion). The model bench first
makes its own block runs at the corner (agrelta/blocks.py), listed below,
and builds each mode's loop from them.

.. list-table::
   :header-rows: 1

   * - Model parameter
     - Block run
   * - first and second OTA gain against output, v1 clipped at the end of the
       first OTA's gain walk (about 0.4 V)
     - ota1_gain and ota2_gain decks (extracted ota1)
   * - first integrator settling error against step
     - ota1_settling deck (extracted)
   * - trip points at the input and summer gain
     - quantizer deck, fast mode
   * - DAC levels
     - dac_levels deck (extracted first integrator)
   * - OTA noise, 20 Hz to the band edge
     - .noise of ota1_noise and ota2_noise
   * - ladder noise at the DAC taps
     - .noise of the ladder, worst of three tap pairs
   * - comparator offsets, low-power trip shift and ladder taps
     - quantizer_sample deck, nominal and 40 fixed seeds

The SNDR rows take the schematic DAC levels and the comparator sample with
the lowest SNDR. The stretch rows also take each sample's ladder taps, so
that its DAC levels move by the sample's tap errors. The table below gives
the figures of the model bench in the CI run of commit be82038. The nominal
loop has no mismatch.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - SNDR, fast, nominal
     - 83.96 dB
     - 85.51 dB
     - 85.52 dB
   * - SNDR, fast, worst of 40 comparator samples
     - 83.25 dB
     - 84.51 dB
     - 84.81 dB
   * - SNDR, fast, worst of 40 ladder samples
     - 78.84 dB
     - 79.65 dB
     - 78.65 dB
   * - SNDR, low power, nominal
     - 84.20 dB
     - 85.81 dB
     - 85.19 dB
   * - SNDR, low power, worst of 40 comparator samples
     - 82.72 dB
     - 83.83 dB
     - 84.62 dB
   * - SNDR, low power, worst of 40 ladder samples
     - 78.81 dB
     - 79.67 dB
     - 78.70 dB
   * - v1 peak, fast / low power
     - 0.376 / 0.392 V
     - 0.392 / 0.402 V
     - 0.364 / 0.388 V
   * - v2 peak, fast / low power
     - 0.232 / 0.271 V
     - 0.245 / 0.298 V
     - 0.225 / 0.265 V

The peaks are the largest over the nominal loop and all 40 comparator
samples. In low-power mode the samples take v1 to the clip at slow_cold,
0.402 V, the end of that corner's gain walk, which signoff/pending records. The output spectra of the nominal
loop at tt are shown in model_spectrum.png, and the SNDR against input level
in model_sndr_level.png. Both plots and the histograms of section 6 are
drawn by ``make model-plots`` from the tt run of the model bench.

.. image:: model_spectrum.png

.. image:: model_sndr_level.png

6. Integrator swing
-------------------

The histograms below show v1 and v2 of the nominal model loop at the
sampling edge for the -3 dBFS tone at tt. The whole-circuit runs at
±0.5 V DC of the CI run of be82038 peaked at 0.236 V to 0.309 V (v1) and
0.138 V to 0.162 V (v2). integrator_histograms.png shows the histograms of
an earlier typical run, drawn by ``make histograms``.

.. image:: model_histograms.png

7. Noise
--------

ngspice has no periodic noise analysis and its devices are silent in
transient, so the in-band noise is an estimate. The model adds, at the
first integrator's input, a white sequence whose variance is the sampled
kT/C of Cs1 (4kT/Cs1 a clock, both sides sampling on both phases) plus the
in-band .noise of OTA1 and of the ladder taps, each turned into a white
sequence of the same in-band power. OTA2's .noise and the kT/C of Cs2 enter
at the second integrator's input. Comparator and summer noise are shaped
by the loop and left out. The table gives the figures of the model bench
in the CI run of commit be82038.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - OTA1 in-band input noise, fast / low power
     - 11.76 / 11.07 uV rms
     - 10.82 / 10.03 uV rms
     - 13.18 / 13.20 uV rms
   * - OTA2 in-band input noise, fast / low power
     - 101.5 / 97.5 uV rms
     - 99.0 / 95.2 uV rms
     - 105.8 / 105.1 uV rms
   * - Ladder in-band noise at the DAC taps, fast / low power
     - 1.52 / 0.76 uV rms
     - 1.41 / 0.71 uV rms
     - 1.67 / 0.84 uV rms
   * - Input noise a clock, fast / low power
     - 159.9 / 156.4 uV rms
     - 143.2 / 139.1 uV rms
     - 182.5 / 182.2 uV rms

The in-band part of the input noise is the figure a clock divided by the
square root of 64, about 20 uV rms at tt (kT/C about 16 uV, OTA1 about
12 uV), which alone limits the SNR of a -3 dBFS tone to about 88 dB.

8. Model against transistors
----------------------------

The modulator bench runs the model at the corner with the nominal loop from
its own block runs and the same ±0.5 V inputs as its four whole-circuit
runs, and prints the distance between the triangular-windowed outputs as
agreement_fast_mv and agreement_low_power_mv. The table below gives the
run at tt in the CI run of commit be82038 (extracted first integrator).
Over the three corners the agreement was 0.137 mV to 0.206 mV in both
modes.

.. list-table::
   :header-rows: 1

   * - Input
     - Transistors, fast
     - Model, fast
     - Transistors, low power
     - Model, low power
   * - +0.5 V
     - 500.618 mV
     - 500.549 mV
     - 500.549 mV
     - 500.549 mV
   * - -0.5 V
     - -500.481 mV
     - -500.618 mV
     - -500.481 mV
     - -500.618 mV
   * - agreement
     - 0.137 mV
     -
     - 0.137 mV
     -

The block runs that set the model took 503 s of CPU beside the four
whole-circuit runs, which took 1077 s to 1130 s each.

9. Power
--------

The power rows count VDD, both reference rails and the master bias. The
whole circuit drew 0.2015 mW in fast mode and 0.0963 mW in low-power mode at
tt in the CI run of be82038. The split by block has not been measured, and
the plan's budget is given in the table below for reference.

.. list-table::
   :header-rows: 1

   * - Block
     - Budget, fast
     - Budget, low power
   * - OTA1 with CMFB
     - 58 uW
     - 15 uW
   * - OTA2 with CMFB
     - 22 uW
     - 6 uW
   * - bias branches
     - 22 uW
     - 6 uW
   * - refgen
     - 9 uW
     - 9 uW
   * - comparators, latches, decoder, clock, switch drivers
     - 60 uW
     - 15 uW
   * - ladder and threshold string
     - 40 uW
     - 40 uW
   * - comparator preamplifiers
     - 25 uW
     - 6 uW
   * - master bias
     - 7 uW
     - 7 uW

10. Layout and area
-------------------

Only the first integrator is drawn (layout/integrator1.py). signoff gives
17175 um² for ota1, 12016 um² for sc_integrator1 and 32713 um² for the
integrator1 assembly, with zero DRC errors in the kit's KLayout deck and in
Magic, and LVS matched, in the CI run of be82038. The rest of the die is
not drawn, so the die area is not measured. The plan's estimate is
0.09 mm², of which about 12 pF of MIM capacitance and 0.03 mm² of ladder.

.. image:: integrator1_layout.png

11. CPU time
------------

The figures below are CPU seconds on one thread a run, from the CI run of
commit be82038. The model bench's block runs took 748 s to 847 s a corner
(three at a time, beside other runs), and the model itself 12 s to 18 s a
mode for the nominal loop, 40 comparator samples, 40 ladder samples and a
level sweep. A whole-circuit run of 160 clocks took 1077 s to 1189 s, and
doc/cpu_time.rst gives the CI budget.
