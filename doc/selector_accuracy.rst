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

From ``make selaccuracy`` on the tree of commit df7b13d, with the sizes that ``abelo size`` writes
there and 20.0 fF of summing-node and 6.7 fF of output wiring (model / ngspice / error). The ring
model's drive is 395.0 mV of differential peak at tt, 393.7 mV at ss and 396.0 mV at ff, and
ibias_sel is 27.2 uA at each.

.. list-table::
   :header-rows: 1

   * - case
     - stage 1 peak (mV)
     - stage 1 delay (ps)
     - stage 2 peak (mV)
     - stage 2 delay (ps)
   * - tt
     - 315.3 / 311.1 / 1.4 %
     - 262.8 / 244.0 / 7.7 %
     - 399.3 / 404.5 / 1.3 %
     - 142.6 / 129.3 / 10.3 %
   * - ss
     - 308.8 / 302.5 / 2.1 %
     - 266.4 / 251.4 / 5.9 %
     - 392.9 / 396.2 / 0.8 %
     - 144.9 / 133.3 / 8.7 %
   * - ff
     - 321.9 / 318.8 / 1.0 %
     - 258.9 / 236.3 / 9.5 %
     - 405.3 / 410.8 / 1.3 %
     - 140.0 / 125.0 / 12.0 %
   * - tt_no_neutraliser
     - 334.4 / 320.1 / 4.5 %
     - 240.8 / 222.7 / 8.1 %
     - 403.8 / 408.7 / 1.2 %
     - 140.1 / 127.7 / 9.7 %

Every figure holds the bound. The model's delays run 6 to 12 percent long. Its peaks lie within 2.1
percent of ngspice with the neutralisers, the output's 0.8 to 1.3 percent low.

The pull of I at every code (model / ngspice, degrees). Q reads as I at its ring index within about
0.001 degrees in every case.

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
     - +0.004 / +0.007
     - +0.003 / +0.004
     - +0.007 / +0.012
     - -0.663 / -0.590
   * - 2
     - +0.007 / -0.000
     - +0.005 / -0.002
     - +0.012 / +0.004
     - -1.169 / -1.049
   * - 3
     - +0.010 / -0.005
     - +0.006 / -0.007
     - +0.016 / -0.001
     - -1.542 / -1.382
   * - 4
     - +0.011 / -0.009
     - +0.007 / -0.009
     - +0.018 / -0.006
     - -1.742 / -1.592
   * - 5
     - +0.010 / -0.003
     - +0.006 / -0.001
     - +0.016 / -0.001
     - -1.507 / -1.441
   * - 6
     - +0.006 / +0.009
     - +0.003 / +0.010
     - +0.010 / +0.010
     - -0.848 / -0.868
   * - 7
     - +0.001 / +0.020
     - +0.000 / +0.021
     - +0.001 / +0.022
     - -0.037 / -0.122
   * - 8
     - -0.000 / +0.034
     - -0.000 / +0.032
     - -0.000 / +0.037
     - -0.000 / +0.039
   * - 9
     - +0.004 / +0.041
     - +0.003 / +0.035
     - +0.007 / +0.049
     - -0.663 / -0.551
   * - 10
     - +0.007 / +0.034
     - +0.005 / +0.029
     - +0.012 / +0.041
     - -1.169 / -1.008
   * - 11
     - +0.010 / +0.029
     - +0.006 / +0.025
     - +0.016 / +0.036
     - -1.542 / -1.341
   * - 12
     - +0.011 / +0.024
     - +0.007 / +0.021
     - +0.018 / +0.030
     - -1.742 / -1.551
   * - 13
     - +0.010 / +0.031
     - +0.006 / +0.029
     - +0.016 / +0.035
     - -1.507 / -1.401
   * - 14
     - +0.006 / +0.042
     - +0.003 / +0.041
     - +0.010 / +0.046
     - -0.848 / -0.827
   * - 15
     - +0.001 / +0.054
     - +0.000 / +0.052
     - +0.001 / +0.058
     - -0.037 / -0.079

With the neutralisers the model's pulls lie within 0.06 degrees of ngspice at every code of both
channels and every corner. About 0.035 degrees of that is a step between the codes of the two signs,
which the model does not have. In a run of codes 0, 4, 8 and 12 at tt with ideal sources in place of
the two inverters of phase_sel, in a copy of a tt run folder of commit de64728, the step was gone.
Pair a's switch gate is held by the cell's inverter and pair b's by the bench's ideal sign source,
so the step belongs to this bench's drive of the signs as much as to the cell.

Without the neutralisers the model reads the pull from the crossings of its own chain: each pair's
feedthrough current, its Cgd times the slope of its ring phase, joins the selected pair's steered
current and goes through both stages, and the output's crossings give the phase, as the bench reads
them. Its pulls keep the course of ngspice's over the codes and run up to 0.20 degrees larger (code
11 of I, -1.542 against -1.341 degrees), past the 0.2 degrees at code 11 of I and code 15 of Q,
where the sign step adds to it. These two stand as the proof's listed miss. An earlier model took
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

These are the times of commit de64728. The run on the tree of df7b13d took 5 minutes held to six
cores beside a CI run on the other two.
