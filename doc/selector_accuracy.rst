Accuracy of the selector model
==============================

The selector model (abelo/selector.py) predicts four figures of the I channel at code 0 and the
pull of every code: the peak of the stage 1 summing node (si_p - si_n), its delay after the
selected ring phase, the peak of the output (lo_ip - lo_in), its delay after the summing node, and
the phase error of each of the 16 codes against code 0 that the stage 1 pairs' Cgd and the
neutralisers leave. We hold these against ngspice on the phase_sel netlist of the generator with
``make selaccuracy``, which fails when a figure is off by more than 15 percent or a pull by more
than 0.2 degrees.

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

The schematic has no wiring, while the model carries its estimates of 4 fF on each summing node
and 2 fF on each output. The run folder's copy of the netlist therefore holds a 4 fF capacitor on
si_p, si_n, sq_p and sq_n inside phase_sel, and the bench puts 2 fF beside the 20 fF of cload on
each output. For the case without neutralisers the copy also drops both neutraliser instances of
sel_pair, and the model takes a neutraliser of no fingers, which removes its capacitance from the
summing node and its Cgd from the pull.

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

From ``make selaccuracy`` on commit de64728 (model / ngspice / error). The ring model's drive is
395 mV of differential peak at tt, 394 mV at ss and 396 mV at ff, and ibias_sel is 26.0 uA at each.

.. list-table::
   :header-rows: 1

   * - case
     - stage 1 peak (mV)
     - stage 1 delay (ps)
     - stage 2 peak (mV)
     - stage 2 delay (ps)
   * - tt
     - 372.0 / 357.8 / 4.0 %
     - 248.3 / 228.2 / 8.8 %
     - 405.9 / 396.0 / 2.5 %
     - 143.4 / 134.3 / 6.8 %
   * - ss
     - 364.3 / 346.1 / 5.3 %
     - 255.8 / 237.7 / 7.6 %
     - 401.3 / 383.5 / 4.6 %
     - 145.9 / 138.7 / 5.2 %
   * - ff
     - 380.4 / 370.0 / 2.8 %
     - 241.3 / 218.6 / 10.4 %
     - 409.7 / 406.8 / 0.7 %
     - 140.6 / 129.3 / 8.7 %
   * - tt_no_neutraliser
     - 412.7 / 377.5 / 9.3 %
     - 199.4 / 181.3 / 10.0 %
     - 412.8 / 404.3 / 2.1 %
     - 137.3 / 129.7 / 5.8 %

Every figure holds the bound. The model's delays are 5 to 10 percent longer than the simulated
ones and its peaks 1 to 9 percent higher, the most without the neutralisers.

The pull of I at every code (model / ngspice, degrees). Q reads the same as I at its ring index
within 0.001 degrees in every case.

.. list-table::
   :header-rows: 1

   * - code
     - tt
     - ss
     - ff
     - tt_no_neutraliser
   * - 0
     - +0.000 / -0.000
     - +0.000 / -0.000
     - +0.000 / -0.000
     - +0.000 / -0.000
   * - 1
     - +0.008 / +0.004
     - +0.005 / +0.001
     - +0.013 / +0.014
     - -1.355 / -0.979
   * - 2
     - +0.015 / -0.008
     - +0.009 / -0.010
     - +0.024 / -0.001
     - -2.386 / -1.697
   * - 3
     - +0.018 / -0.017
     - +0.011 / -0.018
     - +0.030 / -0.012
     - -2.935 / -2.182
   * - 4
     - +0.019 / -0.025
     - +0.012 / -0.024
     - +0.031 / -0.022
     - -2.945 / -2.494
   * - 5
     - +0.016 / -0.017
     - +0.010 / -0.013
     - +0.027 / -0.018
     - -2.450 / -2.334
   * - 6
     - +0.011 / +0.002
     - +0.006 / +0.006
     - +0.018 / +0.001
     - -1.549 / -1.435
   * - 7
     - +0.003 / +0.024
     - +0.002 / +0.027
     - +0.005 / +0.025
     - -0.379 / -0.194
   * - 8
     - +0.000 / +0.042
     - +0.000 / +0.038
     - +0.000 / +0.044
     - +0.000 / +0.058
   * - 9
     - +0.008 / +0.046
     - +0.005 / +0.040
     - +0.013 / +0.058
     - -1.355 / -0.919
   * - 10
     - +0.015 / +0.034
     - +0.009 / +0.028
     - +0.024 / +0.043
     - -2.386 / -1.633
   * - 11
     - +0.018 / +0.025
     - +0.011 / +0.020
     - +0.030 / +0.032
     - -2.935 / -2.116
   * - 12
     - +0.019 / +0.017
     - +0.012 / +0.015
     - +0.031 / +0.021
     - -2.945 / -2.427
   * - 13
     - +0.016 / +0.024
     - +0.010 / +0.025
     - +0.027 / +0.026
     - -2.450 / -2.266
   * - 14
     - +0.011 / +0.044
     - +0.006 / +0.044
     - +0.018 / +0.045
     - -1.549 / -1.365
   * - 15
     - +0.003 / +0.066
     - +0.002 / +0.065
     - +0.005 / +0.069
     - -0.379 / -0.121

With the neutralisers the model's pulls lie within 0.064 degrees of ngspice at every code of both
channels and every corner. Part of that is a step of about 0.04 degrees between the codes of the two
signs, which the model does not have. In a run of codes 0, 4, 8 and 12 at tt with ideal sources in
place of the two inverters of phase_sel, in a copy of the tt run folder, the step was gone (code 8
read as code 0 and code 12 as code 4 to 0.0001 degrees). Pair a's switch gate is held by the cell's
inverter and pair b's by the bench's ideal sign source, so the step belongs to this bench's drive of
the signs as much as to the cell.

Without the neutralisers the sign and the course over the codes agree, but the model's pull is
larger, by up to 0.82 degrees (code 11, -2.94 against -2.12 degrees), and ``make selaccuracy``
fails on 18 codes of that case. The Cgd is not the cause. In a run of code 0 with a 0 V source on
every pair drain, in a copy of the tt_no_neutraliser run folder, each idle pair fed 0.210 fF times
the slope of its ring phase into the summing node, against the model's 0.207 fF, and the selected
pair's differential drain current had a fundamental of 24.0 uA against the model's 24.4 uA. The
model takes the pull as the phase of the fundamental of the stage 1 current, while the LO is used,
and read here, at its crossings. The steered current is close to a
square wave, so its filtered crossings are steeper than its fundamental and move less for the same
quadrature feedthrough, and the limiting stage 2 reshapes them again. Read from the summing node of
the same runs, the phase of the fundamental of si follows the model within 0.30 degrees at every
code, while the crossings of si sit up to 0.89 degrees from it and those of lo_ip - lo_in up to 0.55
degrees from those of si. With the neutralisers the feedthrough is small enough that the two readings
of si differ by about 0.01 degrees.

The change we would make is to read the pull in the model's own time domain: the feedthrough
current of each pair (its Cgd, less the neutraliser's, times the slope of its ring phase) added to
the steered current of the selected pair, carried through stage 1 and stage 2 as the model already
carries the amplitude, and read at the crossings of the output with the model's delay.

A run at half the largest step (``make selsteps``) moved no figure by more than 0.01 percent and no
pull by more than 0.0001 degrees.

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
