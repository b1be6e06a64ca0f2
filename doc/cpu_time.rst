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

4. Truncation-error factor
--------------------------

The whole-circuit runs use ``.option trtol=10`` in place of ngspice's
default of 7. The modulator bench was run at tt with both settings
(``AGRELTA_TRTOL=7`` and ``AGRELTA_TRTOL=10``, ``signoff sim
signoff/agrelta.toml modulator --corner tt --samples 0``, commit 50fc69c,
schematic, four runs at a time beside the design benches of other blocks).
The table below compares the four runs of each setting.

.. list-table::
   :header-rows: 1

   * - Run
     - CPU, trtol 7
     - CPU, trtol 10
     - Windowed value, both settings
     - v1 / v2 peak, trtol 7
     - v1 / v2 peak, trtol 10
     - Codes that differ
   * - fast, +0.5 V
     - 1241 s
     - 868 s
     - 500.412 mV
     - 0.266 / 0.242 V
     - 0.266 / 0.282 V
     - 48 of 160, from clock 35
   * - fast, -0.5 V
     - 1215 s
     - 853 s
     - -500.412 mV
     - 0.255 / 0.223 V
     - 0.266 / 0.271 V
     - 47 of 160, from clock 35
   * - low power, +0.5 V
     - 1229 s
     - 878 s
     - 500.343 mV
     - 0.269 / 0.253 V
     - 0.255 / 0.287 V
     - 45 of 160, from clock 21
   * - low power, -0.5 V
     - 1222 s
     - 908 s
     - -500.343 mV
     - 0.263 / 0.256 V
     - 0.253 / 0.280 V
     - 33 of 160, from clock 21

The setting of 10 runs 1.41 times faster. Over 160 clocks the code sequences
part after 21 to 35 clocks, once a decision near a threshold falls the other
way, so the 16-clock finding that every code is unchanged does not carry to
the whole run. Both settings give the same windowed value to 1 uV, which is
what the conversion and agreement rows read, and peaks within 48 mV, well
inside the +-0.4 V swing. The setting was taken on that ground. The
comparison was run at tt only. It has not been run at slow_cold and
fast_hot, which signoff/pending records.

The same comparison at slow_cold (commit 228eab1, the new first OTA on the
schematic with the comparators of the first landing, eight runs at a time)
gave windowed values within 0.14 mV of each other, v1 peaks within 6 mV and
v2 peaks within 42 mV, with 46 to 66 of 160 codes differing. There the
setting of 10 ran only 1.04 to 1.17 times faster (1265 s to 1443 s against
1450 s to 1502 s of CPU), under a load of about ten runs on the 8 cores.

5. Whole circuit with the drawn first integrator
------------------------------------------------

The mended circuit adds seven preamplifiers, the threshold string, the sink
replica and the extracted first integrator (1105 subcircuit and device lines
and 850 capacitors in the whole-circuit netlist, against 846 lines before).
A 16-clock fast-mode run at tt took 107 s of CPU. The modulator bench at tt
and at slow_cold (commit 2f47d1c, eight runs at a time with two start-up
runs beside them, about ten runs on the 8 cores) took 1610 s to 1738 s of
CPU a run and about 33 minutes of wall time. The start-up bench at slow_cold
took 1001 s and 1067 s of CPU for its two runs of 98 clocks and 18 minutes
of wall time.

The sign-off run starts the twelve whole-circuit runs, the six start-up runs
and the block benches together, about twenty runs on the 8 cores, twice the
load of the runs above. The time-outs were first set to 100 minutes and
60 minutes from these figures, and section 6 gives those taken from the CI
run. The CPU budget built from these figures is given below.

.. list-table::
   :header-rows: 1

   * - Part
     - Runs
     - CPU a run
     - CPU in all
   * - modulator, three corners
     - 12
     - 1650 s to 1750 s
     - about 340 min
   * - startup, three corners
     - 6
     - 1000 s to 1070 s
     - about 105 min
   * - block benches and mismatch samples, estimated, not measured
     - 
     - 
     - about 60 min
   * - total
     - 
     - 
     - about 505 min

On 8 cores this is at least 63 minutes, so the 90-minute hold is met only
with little margin and the 30-minute aim is unmet. A machine with 2 cores
would need over four hours, well past the 220 CPU minutes that its
120 minutes allow, so CI is not expected to pass on such a machine. The
wall and CPU time of the clean-clone CI run are given in the README.

6. Clean-clone CI run
---------------------

The clean-clone ``.ci/run`` of commit a5d25ab took 5227 s (87 minutes) on
8 cores, of which the sign-off run of signoff/agrelta.toml took about
84 minutes and that of signoff/integrator1.toml about 2 minutes. The
whole-circuit runs took 2058 s to 2247 s of CPU each under the load of about
twenty runs, and the start-up runs 1317 s to 1485 s. The start-up runs
finished after about 58 minutes, near their 60-minute time-out, and only
after the twelve modulator processes were lowered in priority (nice 15) by
hand at minute 56 for about three minutes, so that run does not show that
the start-up bench keeps its time-out unaided. The modulator runs finished
after about 84 minutes. The time-outs are now 90 minutes for the start-up
bench and 130 minutes for the modulator bench, 1.5 times those wall times.
The CI is thus near 90 minutes, at the limit of the 90-minute hold, and the
total CPU of that run was not measured.

The landed CI run of commit 6e2496a passed in 4528 s (75 minutes). Its
CPU total and its split were not recorded.

7. Model, logic and flow benches
--------------------------------

The model, the logic bench and the stock flow add the runs below, measured
in design runs of ``signoff sim`` on commits 2d28b46 and dad4b58, each
beside three to eight other ngspice runs on the 8 cores.

.. list-table::
   :header-rows: 1

   * - Run
     - CPU
     - Wall
   * - model bench, block runs of one corner (three at a time)
     - 1083 s to 1549 s
     - 394 s to 665 s
   * - model bench, the model of one mode (80 samples, sweep)
     - about 15 s
     -
   * - modulator bench, block runs beside the four transients (one at a
       time), tt
     - 599 s
     - inside the transients' 1596 s
   * - quantizer_sample bench, one corner
     - about 15 s
     -
   * - ota1_settling bench, one corner
     - 42 s to 49 s
     -
   * - flow bench
     - about 95 s
     - about 95 s
   * - logic bench
     - about 1 s
     -

At three corners the model bench adds about 75 CPU minutes, the modulator's
block runs about 30, and the planted ladder fault runs the model bench at
three corners once more, about 75. That is about 180 CPU minutes on top of
the 505 of section 5.

8. Clean-clone CI run with the model
------------------------------------

The clean-clone ``.ci/run`` of commit e4fd213 took 105.5 minutes on
8 cores and ended SIGNOFF PASS for both configurations, with no hand
intervention. The table gives the times of its long benches, read from
their command logs and file times.

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU a run
     - Wall from the start of the sign-off run
   * - modulator, 12 whole-circuit runs
     - 1821 s to 2052 s
     - 80 to 85 minutes (time-out 130)
   * - modulator, block runs beside them
     - 984 s to 1308 s
     - inside the above
   * - startup, 6 runs
     - 1144 s to 1329 s
     - 55 to 61 minutes (time-out 90)
   * - model, block runs of one corner
     - 1011 s to 1181 s
     - about 10 minutes each, started after the mismatch samples at
       minute 80 (time-out 60)
   * - faults (bias, ladder, logic)
     -
     - 13 minutes after the clean items

The sign-off run of signoff/agrelta.toml took 90 minutes for its rows and
13 minutes for its faults, most of it the ladder fault's three model runs.
The 90-minute hold is exceeded by about 16 minutes and stays listed in
signoff/pending, with the 30-minute aim. The CPU total was not measured.
