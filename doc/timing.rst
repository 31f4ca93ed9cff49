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

Length of the ring bench
------------------------

The ring bench runs trim code 0 and then code 15 in one deck, each from its own supply ramp and
kick, and saves only the measured window of each. Its lengths are set in the deck's LENGTHS lines
and held by a convergence check. ``make convergence`` writes the run folders of the slowest and the
fastest point (ss_hi at 125 C and 1.62 V, ff_lo at -40 C and 1.98 V) with ``signoff sim
--schematic``, and ``python -m abelo.convergence`` reruns each deck at its own lengths and again
with settling and window doubled and the largest step halved, one ngspice thread a run. The check
fails when any of the 16 steps or the step error of either code moves by more than 0.05 degrees.
It also fails when a frequency moves by more than 0.1 percent, a bound of the bench's own, because
a step coarse enough to pass on the phases alone read fmax 0.45 percent low at ff_lo.
``make convergence SCHEMATIC=`` runs it on the extracted ring, and ``python -m abelo.convergence``
also takes the run folders of a ``signoff run`` (build/signoff/lo_core/spec/ring/POINT).

We first saved whole transients (settling 0, windows of 80 and 240 ns, largest steps of 4 to
64 ps) with a draft of the deck that held the circuit of commit 6f43da8, and read them in sliding
windows. At ss_hi, 125 C and 1.62 V the amplitude falls from 0.64 V after the kick to 0.384 V with a
time constant of about 6 ns, and the frequency settles with it. Code 15 runs at 87 MHz there against
438 MHz for code 0, a fifth and not the half to a third that was planned, yet both codes need about
the same settling in nanoseconds. The reading refuses a window whose amplitude moves by more than
1 percent between its halves, and in the sliding windows this bound set the shortest settling of
both codes more than the step difference did. The window must hold three rising crossings of d0, so
at least three periods of the slowest point.

The trials below ran on the run folders of ``make convergence`` at commit b7c8334, each with
``python -m abelo.convergence build/convergence/ss_hi/spec/ring/* build/convergence/ff_lo/spec/ring/*``
and the options in the first column. Lengths are settling + window at the largest step. Every
worst figure is at ss_hi, 125 C and 1.62 V, except where the last column names ff_lo.

.. list-table::
   :header-rows: 1
   :widths: 24 17 17 12 12 18

   * - options
     - code 0
     - code 15
     - step difference (deg)
     - frequency difference (%)
     - verdict
   * - none (``make convergence``)
     - 28 + 8 ns, 8 ps
     - 28 + 40 ns, 32 ps
     - 0.0119
     - 0.065
     - pass
   * - ``--settle0 24n``
     - 24 + 8 ns, 8 ps
     - 28 + 40 ns, 32 ps
     - 0.0580
     - 0.134
     - fail
   * - ``--settle0 26n``
     - 26 + 8 ns, 8 ps
     - 28 + 40 ns, 32 ps
     - 0.0073
     - 0.109
     - fail on the frequency
   * - ``--settle15 24n``
     - 28 + 8 ns, 8 ps
     - 24 + 40 ns, 32 ps
     -
     -
     - fail, code 15 not settled (388.7 to 382.6 mV)
   * - ``--window0 7n --window15 36n``
     - 28 + 7 ns, 8 ps
     - 28 + 36 ns, 32 ps
     - 0.0128
     - 0.081
     - pass
   * - ``--maxstep0 16p --maxstep15 64p --window15 36n``
     - 28 + 8 ns, 16 ps
     - 28 + 36 ns, 64 ps
     - 0.0128
     - 0.143
     - fail on the frequency, ff_lo code 15 (code 0 0.121)
   * - ``--maxstep0 32p``
     - 28 + 8 ns, 32 ps
     - 28 + 40 ns, 32 ps
     - 0.0086
     - 0.452
     - fail on the frequency, ff_lo code 0
   * - ``--settle0 26n --window0 7n --window15 36n``
     - 26 + 7 ns, 8 ps
     - 28 + 36 ns, 32 ps
     - 0.0292
     - 0.133
     - fail on the frequency

The shortest lengths that passed are 28 + 7 ns at 8 ps for code 0 and 28 + 36 ns at 32 ps for
code 15. On the phases alone, 26 ns of settling and largest steps of 32 ps (code 0) and 64 ps
(code 15) would also pass. We chose 30 + 8 ns at 8 ps and 32 + 40 ns at 32 ps (commit 697e639),
which leaves 2 to 4 ns of settling in hand and about 3.5 periods of the slowest point in each
window. With them, ``make convergence`` at commit 697e639 reads:

.. list-table::
   :header-rows: 1
   :widths: 28 10 16 16 15 15

   * - point
     - code
     - frequency (MHz)
     - step_err (deg)
     - step difference (deg)
     - frequency difference (%)
   * - ss_hi, 125 C, 1.62 V
     - 0
     - 438.377
     - 0.0136
     - 0.0138
     - 0.036
   * - ss_hi, 125 C, 1.62 V
     - 15
     - 86.945
     - 0.0004
     - 0.0017
     - 0.011
   * - ff_lo, -40 C, 1.98 V
     - 0
     - 701.410
     - 0.0010
     - 0.0009
     - 0.040
   * - ff_lo, -40 C, 1.98 V
     - 15
     - 178.645
     - 0.0011
     - 0.0011
     - 0.039

One two-code run of the schematic at ss_hi, 125 C and 1.62 V took 19.8 s of wall time on one
thread (19.6 s of processor time), run alone from the folder of that ``make convergence``. Within
the check, with four runs at once on the shared 8-core machine, the runs at the chosen lengths took
18.3 s (ss_hi) and 22.4 s (ff_lo), and the doubled runs 75.5 s and 81.5 s. ``signoff sim
signoff/lo_core.toml ring --schematic -j 4 --at temp=-40,125 --at vdd=1.62,1.98`` at commit 697e639
read all 20 points in 120 s on four workers, about 24 s a run, so the ring rows take about 4
minutes on the 2-core CI machine. The extracted ring will run longer and has to be checked again.

A run that stopped on its own time grid failed. The time points fall on whole or half largest
steps, and runs that stopped on one ended in 'timestep too small' at the stop time with a step of
1e-23 s or less, which voids a run. This happened at 80 and 96 ns with 8 ps in the draft, and in the
doubled runs at both points of the first two trials on commit 6f43da8, which stopped half a step
past the window (64.002 and 68.002 ns at 4 ps). The deck therefore stops a third of a largest step
past the window, and the check refuses lengths whose settling and window do not add up to a whole
number of largest steps.

Convergence on the extracted ring
---------------------------------

The check was run again on the extracted ring_vco with its sixteen trim slices, sized by the ring
model (the tree of commit 83a46ab, 817 devices in the extracted netlist), with ``make convergence SCHEMATIC=``.
The steps held far inside 0.05 degrees, but fmin at ff_lo, -40 C and 1.98 V moved by 0.130 percent
against its doubled run, past the check's 0.1 percent. Code 15 with a 16 ps largest step
(``python -m abelo.convergence --maxstep15 16p`` on the same run folders) passed, and the deck now
takes it (commit dbe0168).

.. list-table::
   :header-rows: 1
   :widths: 26 8 14 16 16 20

   * - point
     - code
     - largest step
     - frequency (MHz)
     - step difference (deg)
     - frequency difference (%)
   * - ss_hi, 125 C, 1.62 V
     - 0
     - 8 ps
     - 577.221
     - 0.0036
     - 0.017
   * - ss_hi, 125 C, 1.62 V
     - 15
     - 32 ps
     - 189.847
     - 0.0008
     - 0.030
   * - ss_hi, 125 C, 1.62 V
     - 15
     - 16 ps
     - 189.897
     - 0.0007
     - 0.010
   * - ff_lo, -40 C, 1.98 V
     - 0
     - 8 ps
     - 891.357
     - 0.0022
     - 0.047
   * - ff_lo, -40 C, 1.98 V
     - 15
     - 32 ps
     - 365.954
     - 0.0017
     - 0.130
   * - ff_lo, -40 C, 1.98 V
     - 15
     - 16 ps
     - 366.418
     - 0.0007
     - 0.035

One extracted two-code run took 44 to 46 s on one thread with 32 ps for code 15, and 53 to 54 s
with 16 ps, each with four runs at once on the shared machine. The doubled runs took 143 to 187 s.

The check was run once more on the ring sized for the span (the tree of 324b04d, ``make
convergence SCHEMATIC=``), which runs up to 1157 MHz. It passed with the deck's lengths: the largest
step difference was 0.012 degrees and the largest frequency difference 0.072 percent, both at ff_lo,
-40 C and 1.98 V with code 0.

.. list-table::
   :header-rows: 1
   :widths: 26 8 14 16 16 20

   * - point
     - code
     - largest step
     - frequency (MHz)
     - step difference (deg)
     - frequency difference (%)
   * - ss_hi, 125 C, 1.62 V
     - 0
     - 8 ps
     - 758.458
     - 0.0020
     - 0.006
   * - ss_hi, 125 C, 1.62 V
     - 15
     - 16 ps
     - 229.559
     - 0.0025
     - 0.011
   * - ff_lo, -40 C, 1.98 V
     - 0
     - 8 ps
     - 1156.786
     - 0.0120
     - 0.072
   * - ff_lo, -40 C, 1.98 V
     - 15
     - 16 ps
     - 444.209
     - 0.0011
     - 0.047

Each two-code run took 111 to 118 s and each doubled one about 380 s, two at once.

Timing with the trim bank
-------------------------

The CI run of commit 324b04d on a clean clone with an empty HOME took 873 s on 8 cores, against
540 s at commit d8310ba. The ring bench runs two codes on the extracted ring_vco with its sixteen
trim slices (833 devices). Each ring run now takes about twice as long: the ring sized for the span
runs at up to 1157 MHz and draws 2.40 mA against 893 MHz and 1.96 mA, and one run at tt, -40 C and
1.62 V took 4767 time points (3.2 iterations each, 44.8 s) for code 0 and 4528 (37.8 s) for code 15,
91 s in all, run alone on one thread.

.. list-table::
   :header-rows: 1
   :widths: 30 50 20

   * - step
     - run
     - time
   * - pytest
     - ``make test``, 226 tests, with one sizing of the block on the table slice and its layout
     - 262 s
   * - table sweep
     - ``abelo tables``, 18 runs on 8 workers
     - 36.2 s
   * - sizing
     - ``abelo size --freq 500e6``, the ring model over 20 points on 8 processes
     - 32.9 s
   * - one ring run
     - two codes on the extracted ring_vco, one ngspice thread, run alone
     - 91 s
   * - the spec check
     - 20 ring runs on 8 cores
     - 385 s
   * - all of ``.ci/run``
     - packages, both venvs, pytest, tables, sizes, accuracy, netlists, layouts, ``signoff run``
       and ``abelo wiring check``
     - 873 s

On the plan's 2-core machine we estimate about 35 minutes from these times: the 20 ring runs at
about 91 s each over two cores take 15 minutes, pytest about 9 minutes (its sizing and its ngspice
tests spread over the cores), the table sweep 77 to 85 s (measured with ``--jobs 2`` at an earlier
commit), the sizing about 2 minutes, the accuracy proof about 3 minutes, and the venvs, layouts and
the drawn checks about 3 minutes. These are estimates scaled from runs on this machine, not a run on
two cores. The aim is 45 minutes and the limit 60. The mismatch bench (40 runs) and the
half_length_load fault (step_err on a clean and a faulty copy, 40 runs) would add about an hour at
this rate, so those runs need a much shorter bench than the ring rows take now.

Ring benches from the balanced operating point
----------------------------------------------

Until commit a95adf0 every ring run started at zero supply, ramped vdd over 1 ns and kicked p0 at
1.5 ns. The ramp pushed ibias up by about 55 mV through the gate-drain capacitance of the tails, and
the tail current then fell back to its running value with a time constant of about 4 ns, which is
what the 30 and 32 ns of settling waited for. The ramp also carried the bottom plates of the off
trim branches up with their ring nodes. On a copy of the run folder of tt, -40 C and 1.62 V (commit
c5ba690) the plate of the largest branch of p0 averaged 1.26 V from 16 to 20 ns into a ramped run,
and 0.001 V (swinging by 0.17 V either way) in a run that starts from the operating point. In a
running part the switch's leakage to vss takes that charge away long before the LO is used, so the
ramped bench read the off branches' drain junctions reverse-biased and fmax 2.4 to 3.2 percent high.
fmin, with every switch on, did not move.

Both ring decks now include benches/ring_circuit.sp, which solves the operating point at full
supply from nodesets on the balanced ring (every ring node 0.2 V below vdd, ibias at 0.9 V) and
kicks p0 at 0.2 ns. The nodesets keep Newton off the unphysical root of the resistor body that the
ramp once avoided. At tt, -40 C and 1.62 V the amplitude is within 0.2 percent of its final
386.3 mV after 8 ns, where the ramped run was still 1.5 percent high at 14 ns.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - point
     - ramped start, 8 and 16 ps (a95adf0)
     - balanced start, 16 and 40 ps (a8dad09)
     - change
   * - fmax, ss_hi, 125 C, 1.62 V
     - 758.46 MHz
     - 734.81 MHz
     - -3.1 percent
   * - fmax, ff_lo, -40 C, 1.98 V
     - 1156.79 MHz
     - 1131.04 MHz
     - -2.2 percent
   * - fmin, ff_lo, -40 C, 1.98 V
     - 444.21 MHz
     - 442.87 MHz
     - -0.3 percent
   * - span, ss_hi, 125 C, 1.62 V
     - 528.90 MHz
     - 505.34 MHz
     - -4.5 percent

The figures of a8dad09 come from ``signoff run signoff/lo_core.toml`` at that commit, and those of
a95adf0 from the same command on a95adf0 in this session. The narrowest span is now 505.3 MHz, 1.1
percent above its bound, where it was 5.8 percent. The ring model reads the span there 1.0 percent
below the bench (doc/trim.rst), so the sizing still errs on the safe side, but by less than we
thought.

The phase reading changed with the step. At a 16 ps step the 16 steps at ff_lo, -40 C and 1.62 V
alternated by about 0.06 degrees, and step_err_deg read 0.139 against 0.075 at 20 ps, because a line
between samples misreads a curved edge by an amount that depends on where the time points fall.
Each crossing is now taken from the cubic through the two samples either side of it
(abelo/phase.py), and the same two runs read 0.089 and 0.083 degrees.

Check of the lengths
^^^^^^^^^^^^^^^^^^^^

``make convergence SCHEMATIC=`` reruns the ring deck at its slowest and fastest points on the
extracted ring, once at half the largest step and once with twice the settling and window, and
fails when a step moves by more than 0.05 degrees or a frequency by more than 0.5 percent against
either. The frequency bound is what the rows' margins can carry: a step that reads fmax and the
span 0.5 percent low costs the narrowest span about 2.5 MHz of its 5.3 MHz, and fmin keeps 11
percent. We chose 8 ns of settling for both codes, windows of 6 and 16 ns (4.4 and 3.7 periods of
the slowest point) and largest steps of 16 and 40 ps. At 20 ps code 0 at ff_lo read 0.39 percent
below its finer run, close enough to the bound to take 16 ps. ``make convergence SCHEMATIC=`` at
commit a8dad09:

.. list-table::
   :header-rows: 1
   :widths: 24 8 14 14 14 13 13

   * - point
     - code
     - frequency (MHz)
     - finer (%)
     - longer (%)
     - step, finer (deg)
     - step, longer (deg)
   * - ss_hi, 125 C, 1.62 V
     - 0
     - 734.813
     - 0.084
     - 0.035
     - 0.0053
     - 0.0049
   * - ss_hi, 125 C, 1.62 V
     - 15
     - 229.472
     - 0.053
     - 0.016
     - 0.0001
     - 0.0143
   * - ff_lo, -40 C, 1.98 V
     - 0
     - 1131.041
     - 0.250
     - 0.015
     - 0.0161
     - 0.0155
   * - ff_lo, -40 C, 1.98 V
     - 15
     - 442.869
     - 0.275
     - 0.004
     - 0.0003
     - 0.0022

The columns give the difference of the frequency and the largest difference of any of the 16
steps against the run at half the largest step (finer) and the run with twice the settling and
window (longer). The check passed with 0.275 percent and 0.0161 degrees.

With the ring fed from the extracted lo_bias and the operating point checked before each run, the
same check on the tree of commit d8d560c read 0.084, 0.053, 0.250 and 0.274 percent finer and at
most 0.0161 degrees, and passed at the same lengths.

Length of the mismatch bench
^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The ring_mc bench runs one mismatch sample at tt as three transients in one deck. Codes 0 and 15
run only to find the trim code nearest 500 MHz, so they read the frequency of d0 over short windows
at coarse steps (8 ns settling, then 4 ns at 32 ps for code 0 and 12 ns at 50 ps for code 15). The
run at the chosen code settles 8.4 ns and saves 8.4 ns at 28 ps. We held these lengths on samples
1 to 3 of ``signoff sim signoff/lo_core.toml ring_mc --samples 3`` at commit 262601c, rerun with
ngspice from copies of their run folders once with every largest step halved and once with every
settling and window doubled. The place of 500 MHz is 15 times the share of the period span that the
two search readings give, the figure that the deck rounds to a code.

.. list-table::
   :header-rows: 1
   :widths: 12 16 16 14 14 14 14

   * - sample
     - step_deg (deg)
     - place of 500 MHz
     - step_deg, finer (deg)
     - step_deg, longer (deg)
     - place, finer
     - place, longer
   * - 1
     - 22.4419
     - 6.438 (code 6)
     - 0.0002
     - 0.0009
     - 6.483
     - 6.436
   * - 2
     - 22.1946
     - 6.273 (code 6)
     - 0.0008
     - 0.0015
     - 6.317
     - 6.270
   * - 3
     - 22.8138
     - 6.558 (code 7)
     - 0.0009
     - 0.0021
     - 6.604
     - 6.554

No change moved the chosen code. The coarse step of the search reads code 0 about 0.6 percent and
code 15 about 0.2 percent low, which moves the place of 500 MHz by at most 0.046 codes. The worst
code error moved by at most 0.0073 degrees and the frequency at the chosen code by at most 0.14
percent. The straight line of 1/f through codes 0 and 15 is not exact: sample 3 took code 7 at
481.9 MHz, 18 MHz from 500 MHz, where code 6 reads about 505 MHz on the other samples. Only the
trim term of the mismatch, 0.04 percent of the step's variance (doc/mismatch.rst), depends on the
code.

Times
^^^^^

One run alone on one thread, timed with ``/usr/bin/time ngspice -b run.sp`` on copies of signoff
run folders of commit a8dad09 (ring) and 262601c (ring_mc) at 17:42 to 17:44 on this 8-core machine,
with no other ngspice run and a load average of 1.2 to 2.6:

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - run
     - wall time
     - processor time
   * - ring, deck of a95adf0 (8 and 16 ps, 30 and 32 ns settling), tt, -40 C, 1.62 V
     - 53.0 s
     - 52.6 s
   * - ring, this deck, tt, -40 C, 1.62 V
     - 11.8 s
     - 11.5 s
   * - ring, this deck, ss_hi, 125 C, 1.62 V
     - 9.7 s
     - 9.4 s
   * - ring, this deck, ff_lo, -40 C, 1.98 V
     - 12.3 s
     - 12.0 s
   * - ring_mc, samples 1 and 2
     - 11.6 and 11.9 s
     - 11.3 and 11.6 s

The same ring folder took 74 s alone in the trial of the architecture's CI section and 13 to 15 s
for this deck earlier in this session with other work on the machine, so the shared host moves
these figures by up to a factor of two. Every run stays under the 20 s of the ring budget and the
25 s of the ring_mc budget.

CI on two cores
^^^^^^^^^^^^^^^

``taskset -c 0,1 bash .ci/run`` on a clean clone of commit c536938 beside ../shared, with an empty
HOME and no other work on the machine, ended with SIGNOFF OPEN (only pending rows failing) and
exit 0 in 848 s, 14.1 minutes. pytest read the committed table slice and ran one chain run of the
accuracy proof. The budgets are those of the architecture's CI table.

.. list-table::
   :header-rows: 1
   :widths: 46 27 27

   * - step
     - measured on 2 cores
     - budget on 2 cores
   * - packages, venvs, pytest (116 s), table sweep (78 s), sizing (34 s), accuracy, netlists,
       layouts
     - 323 s
     - 12 min
   * - drc, lvs, pex, lef of three cells
     - 25 s
     - 3 min
   * - spec: ring (20 runs) and ring_mc (40 runs)
     - 350 s
     - 13 min
   * - faults: half_length_load, the faulty copy's layout and extraction and step_err on it
     - 150 s
     - 10 min
   * - all of ``.ci/run``
     - 848 s
     - aim 45 min, limit 60 min

The first line is the total less the lines that signoff timed, because the make steps print no
times of their own apart from pytest, the sweep and the sizing. The benches of the selector and the
whole block, and their faults, have the rest of the budget.

With lo_bias, its bias bench (20 runs of about 3 s alone) and the ring benches fed from it, the same
command on a clean clone of commit 49af926 ended with SIGNOFF OPEN and exit 0 in 816 s: pytest 83 s,
the sweep of nfet_01v8 and pfet_01v8_lvt 46 s, sizing 23 s, drc, lvs, pex and lef of four cells
25 s, spec 408 s (ring, ring_mc and bias) and faults 158 s. A clean clone of commit bf0ca7a, held
to cores 2 and 3 while the first run still used cores 0 and 1, took 953 s (spec 488 s).

With phase_sel sized by the tool, drawn and extracted, its sel_load bench (five runs of about 5 s
alone) and the dummy_pair_removed_load fault, the same command on a clean clone of commit 1d1449a
ended with SIGNOFF OPEN and exit 0 in 1573 s, 26.2 minutes: pytest 327 s (the conftest's sizing on
the table slice now sizes the selector too), the sweep 66 s, sizing 140 s, drc, lvs, pex and lef of
five cells 44 s, spec 576 s (ring, ring_mc, bias and sel_load) and faults 328 s (half_length_load
and dummy_pair_removed_load, each with its copy's layout and extraction). The selector's accuracy
proof (``make selaccuracy``, about 14 minutes on eight cores) is not a CI step. The lo bench and the
dummy_pair_removed fault on sel_amp_spread, which come with lo_core, have the rest of the budget.

With phase_sel extracted on the ring and ring_mc benches in place of the stand-in loads (one
two-code ring run of 17 to 20 s alone on one thread, against about 12 s before), the same command
on a clean clone of commit df7b13d ended with SIGNOFF OPEN and exit 0 in 1158 s, 19.3 minutes:
pytest 152 s, the sweep 22 s, sizing 62 s, drc, lvs, pex and lef of five cells 20 s, spec 495 s
(ring, ring_mc, bias and sel_load) and faults 366 s. A selector accuracy proof held to the other six
cores ran beside it.

The notes on the amplitude window changed no bench. The same command on a clean clone of commit
74f5495 ended with SIGNOFF OPEN and exit 0 in 1159 s, 19.3 minutes: pytest 160 s, spec 558 s and
faults 296 s.
