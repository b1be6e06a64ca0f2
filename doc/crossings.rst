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

The figures below come from ``make crossings`` on commit 397759a, one bench
after another. ota1_gain and ota1_noise hold the extracted ota1 and
sc_integrator1, and the other benches run on the schematic. Both modes are
given where the bench has them, as fast / low power.

.. list-table::
   :header-rows: 1

   * - Corner
     - ota1_gain (dB)
     - ota1_noise (uV rms)
     - ota2_gain (dB)
     - switches, worst share of its limit
   * - ss_hot_low
     - 57.79 / 62.35
     - 12.66 / 12.27
     - 56.30 / 62.49
     - 0 over
   * - ff_cold_high
     - 67.89 / 63.73
     - 10.93 / 10.29
     - 66.79 / 65.32
     - 0 over
   * - ff_hot_low
     - 50.97 / 59.47
     - 15.32 / 13.06
     - **47.38** / 59.74
     - 0 over
   * - ss_cold_high
     - 68.81 / 65.65
     - 10.64 / 9.63
     - 67.78 / 66.45
     - 0 over
   * - ss_passives_low
     - 66.85 / 64.97
     - 11.70 / 10.63
     - 64.94 / 65.53
     - 0 over
   * - ff_passives_high
     - 64.75 / 62.89
     - 11.69 / 10.99
     - 63.63 / 64.14
     - 0 over

The second OTA's fast-mode gain at ff, 125 C and 1.62 V is 47.38 dB against
the specification's 50 dB. Its NMOS cascodes share VCN with the first OTA,
whose line was raised for the long sinks (design note 12), and at low supply
and high temperature the second OTA's folding node is left with too little
headroom. A separate cascode line for the first OTA would give the second
its old bias back. The case stays in the crossing run and in
signoff/pending. The first OTA's fast-mode gain at the same corner is
50.97 dB, close to the limit, where the first landing's schematic gave
49.03 dB.

3. Not run
----------

The comparator, quantizer, clock_gen and dac_levels benches are listed in
``make crossings`` but have not been run at the crossings yet. The start-up
bench in low-power mode at slow_cold is run by the sign-off run at each
locked corner, both modes included.
