Accuracy of the selector model
==============================

The selector model (abelo/selector.py) predicts four figures of the I channel at code 0 and the
pull of every code: the peak of the stage 1 summing node (si_p - si_n), its delay after the
selected ring phase, the peak of the output (lo_ip - lo_in), its delay after the summing node, and
the phase error of each of the 16 codes against code 0 that the stage 1 pairs' Cgd and the
neutralisers leave. We hold these against ngspice on the phase_sel netlist of the generator with
``make selaccuracy``, which fails when a figure is off by more than 15 percent or a pull by more
than 0.2 degrees. The pull without neutralisers is the one listed miss (Results).

Bench
-----

``benches/phase_sel.sp`` drives phase_sel from sixteen ideal PWL sources that repeat the ring
model's output over one period. ``selector.ring_drive`` gives the shape, the differential peak and
the common mode at the case's process, 27 C and 1.8 V, so the bench and the model see the same
drive. p_k is the common mode plus half the peak times the shape delayed by k sixteenths of a
period, and n_k the common mode minus the same. The model's 1000 samples a period are taken onto
256 by their Fourier series, because every PWL point is a breakpoint and the sixteen phases must
share one grid. ibias comes from an ideal current source at the model's ibias_sel for the process
(``bias.at_point``), and the selects and signs from ideal sources.

The schematic has no wiring, so the run folder's copy of the netlist holds a capacitor to vss on
si_p, si_n, sq_p and sq_n inside phase_sel, and the bench puts one beside the 20 fF of cload on
each output, both of the extracted wiring that the sizes were made with (selector_wiring in the
sizes, from runs/phase_sel.wiring.json). The model carries the same figures. For the case without
neutralisers the copy also drops both neutraliser instances of sel_pair, and the model takes a
neutraliser of no fingers, which removes its capacitance from the summing node and its Cgd from the
pull.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - case
     - corner
   * - tt, ss, ff
     - the process, 27 C, 1.8 V, nominal resistors, cload 20 fF
   * - tt_no_neutraliser
     - tt as above, without the neutralisers in the netlist and in the model

One ngspice run a case holds a control loop over the 16 codes, one transient each, with one thread,
in a run folder of its own under build/selaccuracy. The cases run in parallel, as many as the process
has cores, up to the four cases. Code c sets sel_i (c mod 8) and sign_i for c of 8 or more, and
sel_q and sign_q for the ring index (c + 12) mod 16. Each transient settles for 6 periods and writes the next 6, with a largest step of 2 ps.

Reading
-------

Every signal is read over the whole periods of the window. Its amplitude is half its peak-to-peak,
and its phase the circular mean of its rising crossings and its falling crossings less half a
period (``phase.delay_degrees``). Delays are taken between the phases of two signals. The pull of
I at code c is its phase against d0 = p0 - n0, less that of I at code 0 and c x 22.5 degrees,
leading positive as in the model. Q is read against I at code 0 with its nominal 90 degrees ahead,
and the model's pull for Q at code c is its pull at ring index (c + 12) mod 16.

A reading fails on a missing or garbled file, a record that does not span the window, a signal
under 50 mV, a crossing that does not follow the last by one period within 1 percent, or a signal
whose phase moves by more than 0.01 degrees or whose amplitude moves by more than 0.2 percent
between the two halves of the window. ``make selsteps`` runs the four cases again at a largest step
of 1 ps and fails when a figure moves by more than 0.2 percent or a pull by more than 0.01 degrees.

Results
-------

From ``make selaccuracy`` on the tree of commit 114665c, with the sizes that ``abelo size`` writes
there and 20.0 fF of summing-node and 7.3 fF of output wiring (model / ngspice / error). The ring
model's drive is 394.9 mV of differential peak at tt, 393.7 mV at ss and 395.9 mV at ff, and
ibias_sel is 26.3 uA at each.

.. list-table::
   :header-rows: 1

   * - case
     - stage 1 peak (mV)
     - stage 1 delay (ps)
     - stage 2 peak (mV)
     - stage 2 delay (ps)
   * - tt
     - 304.2 / 300.4 / 1.3 %
     - 274.9 / 254.5 / 8.0 %
     - 400.3 / 407.4 / 1.7 %
     - 133.8 / 120.4 / 11.1 %
   * - ss
     - 298.1 / 292.3 / 2.0 %
     - 279.1 / 262.7 / 6.2 %
     - 394.0 / 400.1 / 1.5 %
     - 136.0 / 124.2 / 9.6 %
   * - ff
     - 310.9 / 308.0 / 0.9 %
     - 271.7 / 247.2 / 9.9 %
     - 406.1 / 413.1 / 1.7 %
     - 131.3 / 116.4 / 12.8 %
   * - tt_no_neutraliser
     - 323.8 / 309.8 / 4.5 %
     - 253.8 / 234.0 / 8.5 %
     - 404.6 / 411.5 / 1.7 %
     - 131.6 / 119.1 / 10.6 %

Every figure holds the bound. The model's delays run 6 to 13 percent long. Its peaks lie within 2
percent of ngspice with the neutralisers, the output's 1.5 to 1.7 percent low.

The pull of I at every code (model / ngspice, degrees). Q reads as I at its ring index within about
0.002 degrees in every case.

.. list-table::
   :header-rows: 1

   * - code
     - tt
     - ss
     - ff
     - tt_no_neutraliser
   * - 0
     - -0.000 / -0.000
     - -0.000 / -0.000
     - -0.000 / -0.000
     - -0.000 / -0.000
   * - 1
     - +0.004 / +0.010
     - +0.003 / +0.007
     - +0.007 / +0.014
     - -0.700 / -0.618
   * - 2
     - +0.008 / +0.003
     - +0.005 / +0.001
     - +0.013 / +0.006
     - -1.244 / -1.110
   * - 3
     - +0.011 / -0.003
     - +0.007 / -0.004
     - +0.017 / -0.000
     - -1.653 / -1.475
   * - 4
     - +0.012 / -0.007
     - +0.008 / -0.007
     - +0.020 / -0.005
     - -1.872 / -1.709
   * - 5
     - +0.011 / +0.000
     - +0.006 / +0.002
     - +0.017 / -0.000
     - -1.618 / -1.551
   * - 6
     - +0.006 / +0.012
     - +0.004 / +0.013
     - +0.010 / +0.012
     - -0.926 / -0.948
   * - 7
     - +0.001 / +0.024
     - +0.000 / +0.024
     - +0.001 / +0.024
     - -0.084 / -0.171
   * - 8
     - -0.000 / +0.034
     - -0.000 / +0.031
     - -0.000 / +0.037
     - -0.000 / +0.038
   * - 9
     - +0.004 / +0.044
     - +0.003 / +0.038
     - +0.007 / +0.051
     - -0.700 / -0.579
   * - 10
     - +0.008 / +0.037
     - +0.005 / +0.032
     - +0.013 / +0.043
     - -1.244 / -1.070
   * - 11
     - +0.011 / +0.031
     - +0.007 / +0.027
     - +0.017 / +0.037
     - -1.653 / -1.434
   * - 12
     - +0.012 / +0.025
     - +0.008 / +0.022
     - +0.020 / +0.030
     - -1.872 / -1.670
   * - 13
     - +0.011 / +0.033
     - +0.006 / +0.031
     - +0.017 / +0.036
     - -1.618 / -1.511
   * - 14
     - +0.006 / +0.045
     - +0.004 / +0.043
     - +0.010 / +0.047
     - -0.926 / -0.907
   * - 15
     - +0.001 / +0.056
     - +0.000 / +0.054
     - +0.001 / +0.059
     - -0.084 / -0.130

With the neutralisers the model's pulls lie within 0.06 degrees of ngspice at every code of both
channels and every corner. About 0.035 degrees of that is a step between the codes of the two signs,
which the model does not have. In a run of codes 0, 4, 8 and 12 at tt with ideal sources in place of
the two inverters of phase_sel, in a copy of a tt run folder of commit de64728, the step was gone.
Pair a's switch gate is held by the cell's inverter and pair b's by the bench's ideal sign source,
so the step belongs to this bench's drive of the signs as much as to the cell.

Without the neutralisers the model reads the pull from the crossings of its own chain: each pair's
feedthrough current, its Cgd times the slope of its ring phase, joins the selected pair's steered
current and goes through both stages, and the output's crossings give the phase, as the bench reads
them. Its pulls keep the course of ngspice's over the codes and run up to 0.22 degrees larger (code
12, -1.872 against -1.670 degrees), past the 0.2 degrees at codes 11 and 12 of I and 0 and 15 of Q,
where the sign step adds to it. These four stand as the proof's listed miss. An earlier model took
the pull as the phase of the fundamental of the stage 1 current and read up to 0.82 degrees larger
than ngspice in this case (commit de64728), because the steered current is close to a square wave
and its crossings move less than its fundamental for the same quadrature feedthrough. In copies of
that run's folders each idle pair fed 0.210 fF times the slope of its ring phase into the summing
node, against the model's 0.207 fF.

A run at half the largest step (``make selsteps`` at commit de64728) moved no figure by more than
0.01 percent and no pull by more than 0.0001 degrees.

Timing
------

On this machine with 8 cores, wall time:

.. list-table::
   :header-rows: 1
   :widths: 60 20

   * - run
     - time
   * - ``make selaccuracy``, four cases of 16 transients on four workers, with the sizing that make
       reran first (62 s)
     - 13 min 41 s
   * - ``make selsteps``, the same at a largest step of 1 ps
     - 19 min 35 s
   * - one transient of one code (12 periods, 2 ps), one worker of four
     - about 45 s

These are the times of commit de64728. The run of commit 114665c took about 17 minutes held to six
cores beside a whole ``signoff run``.
