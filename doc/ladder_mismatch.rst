.. ---------------------------------------------------------------------------
.. ladder_mismatch.rst
.. Ladder errors over mismatch samples
.. ---------------------------------------------------------------------------

Ladder mismatch
===============

1. Run
------

The ladder is 28 units of res_high_po, each unit three parallel branches of
three separate segments, so that the kit draws the mismatch of every segment.
``make ladder-mismatch`` runs ``signoff sim signoff/agrelta.toml
ladder_mismatch --corner slow_cold --samples 40``, which solves the operating
point of the ladder alone with its rails driven through 10 Ohm, once for each
of 40 fixed-seed mismatch samples. The bench takes every error against the
span measured at the ladder's own pins, so a common gain error of the string
does not count.

2. Results
----------

The table below gives the spread over the 40 samples of the schematic run at
slow_cold (ss devices, 1.62 V, -40 C, high R and C) on 2026-12-23.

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
   * - Threshold error of the ladder taps, worst of the seven comparators
     - 21.9 uV
     - 181.0 uV
     - 37.6 uV

The worst DAC level error is 0.07 % of the 286 mV level step. The model's
ladder-mismatch SNDR rows take the taps of the worst sample once the model
is built.
