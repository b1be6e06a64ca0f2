.. ---------------------------------------------------------------------------
.. ladder_mismatch.rst
.. Reference string errors over mismatch samples
.. ---------------------------------------------------------------------------

Ladder mismatch
===============

1. Run
------

The ladder is 28 units of res_high_po, each unit three parallel branches of
three separate segments, so that the kit draws the mismatch of every segment.
``make ladder-mismatch`` runs ``signoff sim signoff/agrelta.toml
ladder_mismatch --corner slow_cold --samples 40``, which solves the operating
point of the ladder and of the comparators' threshold string with their
rails driven through 10 Ohm, once for each of 40 fixed-seed mismatch
samples. The threshold string is 128 separate segments of 1 x 4 um, with a
tap step of 0.875 of the ladder's. The bench takes every error against the
span measured at the ladder's own pins, so a common gain error of the string
does not count.

2. Results
----------

The table below gives the spread over the 40 samples of the schematic run at
slow_cold (ss devices, 1.62 V, -40 C, high R and C) on 2026-12-23, the
ladder row from commit ba77753 and the threshold row from commit 9829a1f,
whose ladder row agreed to 0.1 uV.

.. list-table::
   :header-rows: 1

   * - Figure
     - Best sample
     - Worst sample
     - Sigma over samples
   * - DAC level error, worst of the eight codes
     - 13.1 uV
     - 211.3 uV
     - 44.8 uV
   * - Threshold error of the string taps, worst of the seven comparators
     - 110.3 uV
     - 1052.3 uV
     - 217 uV

The worst DAC level error is 0.07 % of the 286 mV level step. The worst
threshold error is about 4.8 mV referred to the input through the summer's
gain of 0.22, against the 57 mV that the swing budget leaves for threshold
scale error and comparator offset together. The model's
ladder-mismatch SNDR rows take the taps of the worst sample once the model
is built.
