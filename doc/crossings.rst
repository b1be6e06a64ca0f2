.. ---------------------------------------------------------------------------
.. crossings.rst
.. Block benches at the crossings of the ranges
.. ---------------------------------------------------------------------------

Agrelta crossings
=================

1. Corners
----------

The locked corners pair slow devices with low supply and cold, and fast
devices with high supply and hot. The crossings below pair them the other
way, and set the passives against the transistors. crossings/crossings.toml
includes signoff/agrelta.toml and adds these corners, and ``make crossings``
runs each block's shortest bench once at each of them with ``signoff sim
crossings/crossings.toml BENCH --samples 0 -j 2 --corner ...``. The rails
stay 1.0 V apart and centred on VDD/2. The table lists the corners.

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - VDD
     - Temperature
     - R and C
   * - ss_hot_low
     - ss
     - 1.62 V
     - 125 C
     - high
   * - ff_cold_high
     - ff
     - 1.98 V
     - -40 C
     - low
   * - ff_hot_low
     - ff
     - 1.62 V
     - 125 C
     - low
   * - ss_cold_high
     - ss
     - 1.98 V
     - -40 C
     - high
   * - ss_passives_low
     - ss
     - 1.8 V
     - 27 C
     - low
   * - ff_passives_high
     - ff
     - 1.8 V
     - 27 C
     - high

2. Results
----------

The figures below come from ``signoff sim crossings/crossings.toml BENCH
--samples 0 --corner ...``, one bench after another, on commit 97c172b for
ota1_gain and on commit 0c44e1e for the others. ota1_gain and ota1_noise
hold the extracted ota1 and sc_integrator1, and the other benches run on the
schematic. The locked rows apply at these corners too, because the
configuration includes them, so each run also judges the gain rows there.
Both modes are given where the bench has them, as fast / low power.

.. list-table::
   :header-rows: 1

   * - Corner
     - ota1_gain (dB)
     - ota1_noise (uV rms)
     - ota2_gain (dB)
     - switches, worst share of its limit
   * - ss_hot_low
     - 59.02 / 60.42
     - 12.72 / 12.59
     - 58.52 / 62.23
     - 0 over
   * - ff_cold_high
     - 66.77 / 61.84
     - 11.01 / 10.58
     - 66.66 / 64.84
     - 0 over
   * - ff_hot_low
     - 54.47 / 57.61
     - 14.01 / 13.60
     - 52.67 / 59.87
     - 0 over
   * - ss_cold_high
     - 67.87 / 63.62
     - 10.66 / 9.79
     - 67.65 / 65.96
     - 0 over
   * - ss_passives_low
     - 66.29 / 63.12
     - 11.73 / 10.84
     - 65.21 / 65.09
     - 0 over
   * - ff_passives_high
     - 63.93 / 60.84
     - 11.79 / 11.35
     - 63.89 / 63.70
     - 0 over

The ota1_gain deck reads the gain at the ends of the +-0.4 V swing as
20 mV chords, and the ota2_gain deck reads 0.1 V chords. At ff, 125 C and
1.62 V the first OTA's fast-mode gain was 49.64 dB before the NMOS cascode
line was lowered and the second OTA's 47.35 dB (design notes 37 and 38).
The second OTA's reading there is 2.67 dB over the specification's 50 dB,
short of the 3 dB that the plan asks at every crossing, and a DC walk of
its schematic gives 52.71 dB at +-0.4 V. Both cases stay in the crossing
run. The first OTA at an input common mode of VCMI - 0.1 V is not run by
its deck and is listed in signoff/pending.

3. Not run
----------

The comparator, quantizer, clock_gen and dac_levels benches are listed in
``make crossings`` but have not been run at the crossings yet. The start-up
bench in low-power mode at slow_cold is run by the sign-off run at each
locked corner, both modes included.
