.. ---------------------------------------------------------------------------
.. cpu_time.rst
.. CPU time of the whole-circuit runs and of CI
.. ---------------------------------------------------------------------------

Agrelta CPU time
================

1. Machine
----------

Every time below was taken on one machine with 8 cores (``nproc``, one
thread a core) and 24 GiB of memory, with ngspice 45 on one thread a run.
The CPU time of a run grows with the load on the machine, because the cores
share the cache and the memory bandwidth. The tight reference of section 3
took 924 s of CPU with about seven runs on the machine and 1962 s with
eighteen, so every figure below names the load it was taken under.

2. Whole-circuit run
--------------------

One whole-circuit run is 160 clocks (32 settling and 128 window clocks) of
every block as transistors, with the first integrator extracted. The table
below gives the MOSFET census of the top cell, counted through its
subcircuits in the netlist of ``signoff sim signoff/agrelta.toml
full_scale_start --corner tt`` (commit 65d1f44, with the decoder of commit
cb0147d), against the census of the landing before.

.. list-table::
   :header-rows: 1

   * - Block
     - Before
     - Now
   * - clock_gen
     - 356 (kit cells)
     - 68 (own devices)
   * - tap_decoder with the synchroniser
     - 310 (popcount DOUT)
     - 308 (DOUT from SEL, four synchroniser stages)
   * - quantizer (summer and seven comparators)
     - 299
     - 271 (own 14-device latches in place of 18 kit-cell devices)
   * - integrator1 (extracted), integrator2, DAC switches, bias, rest
     - 312
     - 332 (reset clamps and CMFB presets)
   * - total
     - 1277
     - 979

A 64-clock run of the full-scale start bench at tt took 490 s to 530 s of
CPU with the kit-cell clock generator and 236 s to 280 s with the new one,
four runs at a time beside two to four other runs (commits 3036ecd and
6ccb92a with the clock generator of bb926aa).

3. Solver setting
-----------------

``make solver-compare`` runs the whole-circuit deck at +0.5 V over 160
clocks in both modes at each corner with a tight reference setting
(reltol 2e-4, trtol 7, step cap of period/200) and two candidates:
``.option klu reltol=2e-3 trtol=10`` with a step cap of period/50, and the
same with ``xmu=0.4``. A candidate holds where its windowed value is within
0.2 mV of the reference, its v1 and v2 peaks are inside ±0.4 V and within
50 mV of the reference's, and its codes do not split from the reference's
in the first 16 clocks after the release of reset. Each corner's six runs
ran at once, the three corners together (eighteen runs on the 8 cores).

The first comparison, on commit 65d1f44 with the reset released in one
step, failed at fast_hot in low-power mode, where every setting split at
the first decision. Its cause lay in the circuit (design notes, note 36),
and the reset is now released in two steps. The table below gives the
second comparison, on commit cb0147d, for the KLU candidate.

.. list-table::
   :header-rows: 1

   * - Corner, mode
     - Reference value, v1 / v2 peak
     - Value distance
     - v1 / v2 peak distance
     - First split
     - CPU against the reference
     - Holds
   * - tt, fast
     - 500.618 mV, 0.273 / 0.144 V
     - 0.000 mV
     - 11.4 / 2.0 mV
     - clock 77
     - 0.244 (609 s)
     - yes
   * - tt, low power
     - 500.549 mV, 0.258 / 0.151 V
     - 0.000 mV
     - 18.6 / 4.2 mV
     - clock 112
     - 0.245 (636 s)
     - yes
   * - slow_cold, fast
     - 500.549 mV, 0.263 / 0.143 V
     - 0.000 mV
     - 15.5 / 0.6 mV
     - clock 113
     - 0.266 (669 s)
     - yes
   * - slow_cold, low power
     - 500.618 mV, 0.280 / 0.154 V
     - 0.000 mV
     - 9.0 / 8.5 mV
     - clock 42
     - 0.266 (713 s)
     - yes
   * - fast_hot, fast
     - 500.549 mV, 0.274 / 0.145 V
     - 0.000 mV
     - 3.9 / 2.1 mV
     - clock 13
     - 0.208 (466 s)
     - no
   * - fast_hot, low power
     - 500.549 mV, 0.289 / 0.149 V
     - 0.000 mV
     - 85.9 / 64.2 mV
     - clock 0
     - 0.212 (509 s)
     - no

The ``xmu=0.4`` candidate held only at tt and slow_cold in low-power mode
and at slow_cold in fast mode, with v1 and v2 peaks up to 0.583 V and
0.664 V where it failed. The reference itself took 2241 s to 2683 s of CPU
a run under that load. At fast_hot the KLU candidate decided the first
clock in low-power mode differently from the reference, whose comparator 6
had 34 mV at its preamplifier output there. A copy of the same deck run
for 8 clocks (a shorter stop time, so a different first time step) decided
that clock as the reference did, so the split comes from the setting's
integration of the first clocks and not from a marginal decision. In the
first comparison the candidate had held in five of the six cases with a
split at clock 27 or later, and two more candidates tried at fast_hot in
low-power mode (KLU at reltol 2e-3 with a step cap of period/100, and KLU at
the default reltol with period/50) split at the first clock as well.

The candidate fails the gate at fast_hot, so the whole-circuit runs keep
the present setting (trtol 10, default reltol and solver, step cap of
period/100). That setting took about 1.85 times the CPU of the KLU
candidate in an 8-clock low-power run at fast_hot (70 s against 38 s, with
the tight setting at 113 s).

4. Block runs of the model
--------------------------

The model bench runs its own block decks at each corner (agrelta/blocks.py
writes each run's CPU to block_cpu.json). At tt on commit 3036ecd with the
clock generator of bb926aa, with two to six other runs on the machine, they
took 907 s in all: the 41 quantizer sample runs 474 s, dac_levels 145 s,
the quantizer deck 114 s, ota1_gain 77 s, ota1_settling 64 s, ota2_gain
29 s and the noise decks 3 s. The model of the two modes adds about 30 s.
Three attempts were made to bring the bench to 8 CPU minutes a corner.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Measured effect
   * - 1
     - The model's copy of the quantizer deck searches the VDD/2 input
       common mode alone (the model reads no other)
     - about two thirds of the deck's clocks removed
   * - 2
     - The sample deck searches 50 mV either side of each threshold in ten
       halvings to 98 uV, with no bracket runs (20 transients a sample
       against 28)
     - one sample at slow_cold 8.7 s against 12.0 s (three runs each), the
       same taps and trip points within 0.025 mV
   * - 3
     - ``.option klu trtol=10`` in the sample deck
     - 8.3 s against 11.0 s at tt but 10.8 s against 10.7 s at slow_cold,
       so it was not taken

The first OTA's gain walk also takes a 4 ns step cap in low-power mode in
place of 2 ns, which cut that deck from 80 s to 55 s at tt and moved the
lowest low-power reading by 0.04 dB from a 1 ns cap. The walk now has an
offset trim run of six clocks and 29 clocks of walk in each mode in place
of 22 (design note 37), and took 89 s to 91 s of CPU in the model's block
runs of the CI run of section 5.

5. Clean-clone CI run
---------------------

The clean-clone ``.ci/run`` of commit be82038, with an empty HOME, ended
SIGNOFF PASS for both configurations. It was timed by ``/usr/bin/time -v``,
and a sampler read the memory in use (MemTotal less MemAvailable) and the
process count every 5 s. The machine ran nothing else, and the memory in
use was 0.35 GB before the start. The table below gives the run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Measured
     - Hold
     - Aim
   * - wall time
     - 66 min 22 s
     - 45 min
     - 30 min (specification)
   * - CPU time, user and system, every process
     - 482 min (28942 s)
     - 300 min
     - 200 min
   * - memory in use at the peak, whole machine
     - 13.2 GB
     - 16 GB
     -
   * - ngspice processes at once, at most
     - 23
     -
     -
   * - processes on the machine, at most
     - 159
     -
     -

The wall time and the CPU time are over their holds, which signoff/pending
records. The table below splits the run by bench, from the command logs and
the sign-off report.

.. list-table::
   :header-rows: 1

   * - Part
     - CPU a run
     - Wall
   * - set-up, decoder netlist, layout and ``make test``
     -
     - not timed separately
   * - signoff/integrator1.toml, spec check (gain row at three corners)
     -
     - 70 s
   * - modulator, 12 whole-circuit runs of 160 clocks
     - 1077 s to 1189 s
     - inside the spec check's 55 minutes
   * - modulator, block runs beside them
     - 503 s to 516 s a corner
     -
   * - startup, 6 runs of 48 clocks
     - 342 s to 366 s
     -
   * - model, block runs of one corner
     - 748 s to 847 s
     -
   * - model, each mode
     - 12 s to 18 s
     -
   * - spec check of signoff/agrelta.toml, every bench
     -
     - 3304 s
   * - faults of signoff/agrelta.toml (bias, ladder, logic)
     -
     - 570 s

The twelve whole-circuit runs alone take about 225 CPU minutes, more than
the 200-minute aim, so a 2-core machine cannot run CI in 120 minutes.
