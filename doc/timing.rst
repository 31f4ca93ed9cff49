Timing of the first extracted runs
==================================

The CI budget of the plan was scaled from schematic rings with ideal capacitors. These are the
first times measured on the extracted ring_vco, on this machine with 8 cores (``nproc``), on
2026-12-20. Every time is wall time.

.. list-table::
   :header-rows: 1
   :widths: 30 50 20

   * - step
     - run
     - time
   * - layout build
     - ``python -m layout`` for cml_stage and ring_vco, Magic included
     - 1.9 s
   * - DRC of ring_vco
     - ``signoff run --only drc`` with ring_vco as the only cell
     - 10.9 s
   * - LVS of ring_vco
     - ``signoff run --only lvs``, the same configuration
     - 3.5 s
   * - extraction of ring_vco
     - ``signoff run --only pex``, the same configuration
     - 3.0 s
   * - LEF of ring_vco
     - ``signoff run --only lef``, the same configuration
     - 1.7 s
   * - one ring run
     - the ring bench on the extracted ring_vco at tt, -40 C and 1.62 V, one ngspice thread,
       40 ns of transient with a 4 ps largest step, models loaded within the run
     - 64 s
   * - the spec check
     - 20 ring runs (five corners, four supply and temperature extremes each) on 8 cores
     - 192 s
   * - all of ``.ci/run``
     - a clean clone of commit 30731be with an empty HOME: packages, both venvs, pytest, sizes,
       netlists, layouts and ``signoff run`` whole
     - 305 s

The extracted ring_vco holds 41 devices and 161 parasitic capacitors, so one run is dominated by the
transient, not by model loading. The bench holds the ring for 20 ns before its measured window and
reads the last 20 ns, and the ring is at full amplitude within 2 ns of the kick.

On the 2-core machine of the plan the 20 ring runs take about 11 minutes (20 x 64 s over two cores),
against the plan's 3 to 5 minutes, and all of CI about 13 minutes. The plan's ring estimate was for
two codes in about 64 ns. At the measured rate two codes of 40 ns would take about 21 minutes on two
cores, so when the trim bank adds code 15 the bench will settle for fewer nanoseconds. The
start-up seen here allows that, and a convergence check of the step reading will set the length.

Timing with the sizing core
---------------------------

The sizing core adds the table sweep and the chain proof to CI. These are the times of the CI run
of commit da547a9 on a clean clone with an empty HOME, on 8 cores, unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 30 50 20

   * - step
     - run
     - time
   * - pytest
     - ``make test``, 126 tests, with the short proof (9 chain runs) and one table sweep
     - 63 s
   * - table sweep
     - ``abelo tables``, 18 runs on 8 workers
     - 23.5 s
   * - sizing
     - ``abelo size --freq 500e6``
     - 2.3 s
   * - accuracy proof
     - ``make accuracy``, 9 chain runs on 8 workers, measured apart from CI
     - 55 to 67 s
   * - one ring run
     - the ring bench on the extracted ring_vco at tt, -40 C and 1.62 V, one ngspice thread, measured
       apart from CI on the run folder of that CI run
     - 22 s
   * - the spec check
     - 20 ring runs on 8 cores
     - 86 s
   * - all of ``.ci/run``
     - packages, both venvs, pytest, tables, sizes, accuracy, netlists, layouts and ``signoff run``
     - 272 s

The ring of this release runs at 857 to 1316 MHz, so the 40 ns bench holds fewer cycles than the
first cut's and one run takes 22 s against 64 s. Until this release the ring bench left ngspice
free to take several threads: a copy of one run of that CI run took 18 s of wall time for 34 s of
processor time. The bench now sets one thread, as every other deck of the project does. The CI run
of commit 1dda0e6, the first with one thread a ring run, read the same ring figures and took 130 s
for the spec check, 85 s for pytest and 380 s for all of ``.ci/run`` on 8 cores. On the plan's
2-core machine the 20 ring runs come to about 4 minutes and the table sweep to 77 to 85 s (measured
with ``--jobs 2`` on this machine).
