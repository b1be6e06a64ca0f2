.. ---------------------------------------------------------------------------
.. cpu_time.rst
.. CPU time of the whole-circuit run and of CI
.. ---------------------------------------------------------------------------

Agrelta CPU time
================

1. Machine
----------

The times below were taken on one machine with 8 cores (``nproc``) and
24 GiB of memory, ngspice 45 on one thread a run.

2. Whole-circuit transient
--------------------------

One whole-circuit transient is 160 clocks (32 settling and 128 window
clocks) of the schematic of every block, with 100 time points a clock. The
runs of commit 6d75312 also had time-step breakpoints after the falling CLK
edge, and the current deck adds two after the rising edge, which cost no
measurable time in a 16-clock run. The CPU time is printed by the modulator
bench (cpu_*_s) and is given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 30

   * - Run
     - Fast mode
     - Low-power mode
     - Load on the machine
   * - ``signoff sim ... modulator --corner tt``, first cut before the
       flash timing change, no breakpoints
     - 1095 s to 1118 s
     - 1118 s to 1161 s
     - 4 runs and the design benches of other blocks
   * - ``signoff run``, commit 6d75312, tt
     - 1429 s to 1446 s
     - 1455 s to 1479 s
     - 12 whole-circuit runs and the block benches, load average 18
   * - ``signoff run``, commit 6d75312, slow_cold
     - 1471 s to 1482 s
     - 1524 s to 1528 s
     - as above
   * - ``signoff run``, commit 6d75312, fast_hot
     - 1424 s to 1425 s
     - 1406 s to 1448 s
     - as above

A 160-clock run therefore takes about 18 to 25 CPU minutes, more than the
5 to 12 minutes that the plan estimated. The time grows with the load
because the 8 cores share memory bandwidth.

3. Sign-off and CI
------------------

``signoff run signoff/agrelta.toml`` on commit 6d75312 took 55 min 13 s of
wall time and 394 CPU minutes. It ran the modulator bench (four
whole-circuit runs) at each of the three corners, the start-up bench at
each corner, the OTA gain and loop benches at each corner, and 40 mismatch
samples of ota1_gain and of the comparator at slow_cold. The steps of
``.ci/run`` before it (Python environment, decoder netlist, ``make test``)
took 20 s. The whole CI is thus about 56 minutes on 8 cores, against the
30-minute aim of the plan. A clean-clone ``.ci/run`` of commit 60dd224 took
55 min 41 s of wall time and 422 CPU minutes, and failed only because the
start-up bench ran past its 30-minute time-out (design notes, note 9). The twelve whole-circuit runs set its critical
path, so the CI budget is reset to about 400 core-minutes.
