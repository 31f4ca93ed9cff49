Sizing of the CML stage
=======================

abelo sizes one CML stage from its swing, its delay and the load on each output, using gm/ID
tables that it sweeps from the kit's models. ``abelo size --freq`` sizes the ring stage of the LO
core in the same way, with the delay of one stage of an eight-stage ring (1 / (16 f)). The model was
held against ngspice on a three-stage chain for three targets at tt, ss and ff, and it stays within
7 percent there.

Tables
------

``abelo tables`` sweeps nfet_01v8 and pfet_01v8 at tt, ss and ff and at -40, 27 and 125 C, one run
a corner and temperature, one ngspice thread a run and one run folder each, spread over the cores.
Each run holds one 2 um finger at L 0.15, 0.5 and 1 um, with drain and source areas as the
generators write them, and sweeps VGS from 0 to 1.8 V in 10 mV steps at eight VDS points (0.2 to
1.8 V) and four VSB points (0, 0.4, 0.8 and 1.2 V). The tables in build/tables hold ID, gm, gds,
cgg, cgs, cgd, cdd and VGS per um of width. ngspice gives BSIM4's intrinsic charge derivatives
apart from the overlap and junction terms, so the terminal capacitances are rebuilt from both, and
the unit tests hold cgg, cgd and cdd at one bias point within 2 percent of the AC currents of the
same finger.

A lookup takes a length from the list, interpolates bilinearly in VDS and VSB, and then reads a
curve either at a gm/ID or at a current density. Currents and conductances are interpolated on a
log scale, capacitances and VGS linearly. The kit's narrow-width effect moves the current density
at a fixed VGS by about a quarter between 1 and 2 um fingers (L 0.15 um, tt), so every finger is
drawn at the swept 2 um and the sizing chooses the number of fingers.

tests/cases/gmid holds a slice of the nfet_01v8 tables for the unit tests, written by
``abelo slice build/tables tests/cases/gmid``: every corner and temperature, L 0.15 and 1 um, the
bias points of a pair and a tail, on a 40 mV grid of VGS.

Stage model
-----------

The pair's gm/ID must let the swing steer the whole tail current, 2 sqrt(2) / (gm/ID) at most the
swing, and its default of 10 allows swings down to 0.283 V. For a node capacitance C and a delay
over R C (kappa), the load is R = t / (kappa C) and the tail current I = swing / R. The pair width
follows from I at the target gm/ID. A continuous solution comes first. The width is then rounded to
an even number of 2 um fingers a side (at least two, drawn as two-finger groups about a shared
drain, doc/ring.rst) and R is solved again with that width. Each pass of the iteration evaluates the stage at the sizing point (tt, 27 C,
1.8 V):

- The pair at balance has its gates and drains at vdd - swing / 2 and its source where its VGS,
  with the body effect, puts it. The gain is gm (R || 1 / gds).
- The steering curve is read from the tables: the share of the tail current that a differential
  input moves to one side, with the common source solved at each input.
- A ring of eight first-order stages with that steering is solved in time normalised to R C. Its
  period gives kappa, and its amplitude the swing as a share of I R. A stage just above start-up
  runs at the linear law, pi / (8 tan(pi / 8)) = 0.948, and one that switches at once at ln 2, both
  of which the unit tests check. The ring stage sits at 0.78. The amplitude must hold to 1 percent
  over the measured window, because a ring just below start-up still crosses zero for a while as
  it dies out.
- The node carries the external load, the own drain with its Cgd twice (the gate moves the other
  way before the drain does), the next gate with Cgb, Cgd once (its drain moves after this node
  has crossed) and Cgs taken over the swing, and the output end of the load resistor. Cgs over the
  swing is smaller than at balance, because the common source follows the higher gate.

The load resistor is the res_xhigh_po of least end capacitance that gives R with an area of at least
1.8 um2 and a half length of at least 0.5 um. Its length is rounded to the 0.01 um grid and the tail
current is set again, so that I R is the swing. The tail has 2 um fingers at L 1 um, as many as a
gm/ID of 8 asks for.

The tool predicts the delay kappa R C, the gain and the swing (amplitude times I R).

Checks
------

.. list-table::
   :header-rows: 1
   :widths: 20 45 35

   * - check
     - limit
     - evaluated
   * - start-up
     - gm R cos(pi / 8) >= 1, so gm R >= 1.0824, and the design margin gm R >= 1.5
     - every corner and temperature of the tables, at 1.62 and 1.98 V
   * - headroom
     - tail VDS at balance at least 2 / (gm/ID) of the tail
     - every corner and temperature, at 1.62 V
   * - reach
     - the pair's own capacitance below 90 percent of what its current drives, taken at kappa = ln 2
     - the sizing point
   * - load resistor
     - an area of at least 1.8 um2 and a half length of at least 0.5 um
     - every width of res_xhigh_po
   * - input
     - swing, delay and load given and finite, the load not negative, tables present and readable
     - before sizing

The tail current is held at every corner, because the bias keeps I R. A refusal names the corner
and the figure, the command exits with 1 and no sizes are written.

Accuracy
--------

The proof sizes three stages at tt and 27 C, each of which passes the checks above, and simulates
each on a chain of three generated cml_stage cells (``benches/chain.sp``) at tt, ss and ff. The
middle stage is measured. Its delay is the mean of the rising and falling differential zero
crossings against its input, its gain the differential gain at 1 kHz at balance, and its swing the
single-ended peak-to-peak over the last two periods. The tail mirror is fed from an ideal current
and the drive is a differential square wave with the target's swing.

.. list-table::
   :header-rows: 1

   * - target
     - swing
     - delay
     - load
     - sizes
   * - ring_500m (the plan's ring stage)
     - 0.40 V
     - 125 ps
     - 30 fF
     - 2 pair fingers a side, res_xhigh_po_1p41 2.83 um (4229 Ohm), 94.6 uA
   * - fast_1g
     - 0.45 V
     - 62.5 ps
     - 100 fF
     - 8 pair fingers a side, res_xhigh_po_5p73 1.58 um (589 Ohm), 763.8 uA
   * - slow_250m
     - 0.35 V
     - 250 ps
     - 20 fF
     - 2 pair fingers a side, res_xhigh_po_0p69 3.78 um (11922 Ohm), 29.4 uA

From ``make accuracy`` in ``.ci/run`` on a clean clone of commit 324b04d (tool / ngspice / error),
with the tail in 4 um fingers and the pair in two-finger groups about a shared drain, as the
generator now writes it. The generator's two-finger devices take Hdl21's diffusion between the
gates (0.29 um), a little under the 0.33 um that Magic draws and the model takes.

.. list-table::
   :header-rows: 1

   * - target
     - corner
     - delay (ps)
     - gain
     - swing (mV)
   * - ring_500m
     - tt
     - 125.1 / 118.7 / 5.4 %
     - 2.304 / 2.240 / 2.8 %
     - 395.8 / 401.7 / 1.5 %
   * - ring_500m
     - ss
     - 126.2 / 120.4 / 4.9 %
     - 2.269 / 2.201 / 3.1 %
     - 395.7 / 400.1 / 1.1 %
   * - ring_500m
     - ff
     - 124.1 / 117.1 / 6.1 %
     - 2.332 / 2.273 / 2.6 %
     - 395.7 / 403.3 / 1.9 %
   * - fast_1g
     - tt
     - 62.6 / 59.9 / 4.4 %
     - 2.040 / 1.951 / 4.6 %
     - 445.1 / 449.1 / 0.9 %
   * - fast_1g
     - ss
     - 63.3 / 61.1 / 3.7 %
     - 1.989 / 1.899 / 4.7 %
     - 444.9 / 446.8 / 0.4 %
   * - fast_1g
     - ff
     - 61.8 / 58.8 / 5.2 %
     - 2.087 / 1.999 / 4.4 %
     - 445.3 / 451.2 / 1.3 %
   * - slow_250m
     - tt
     - 250.5 / 235.5 / 6.4 %
     - 2.630 / 2.604 / 1.0 %
     - 346.2 / 353.7 / 2.1 %
   * - slow_250m
     - ss
     - 251.5 / 237.6 / 5.9 %
     - 2.615 / 2.582 / 1.3 %
     - 346.2 / 352.6 / 1.8 %
   * - slow_250m
     - ff
     - 249.9 / 233.8 / 6.9 %
     - 2.621 / 2.606 / 0.6 %
     - 346.1 / 354.8 / 2.4 %

The worst errors are 6.9 percent in delay (slow_250m, ff), 4.7 percent in gain (fast_1g, ss) and
2.4 percent in swing (slow_250m, ff), against a bound of 15 percent. The CI run of commit d8310ba,
with a drain of its own on every pair finger, read 7.0, 4.8 and 2.4 percent. Every predicted delay is
longer than the simulated one, so the model errs on the side of a slower ring. ``make accuracy``
fails past 15 percent, and the unit tests run the same three targets on the committed slice.

How the model came to be
------------------------

The first model took the plan's ring law (delay 0.708 R C, from K = 1.34) and the capacitances at
balance. Against lighter targets (the fast one at 20 fF and the slow one at 100 fF) it stayed within
7 percent. The fast target was then given 100 fF and the slow one 20 fF, which move the gain and the
share of the pair's own capacitance the furthest, and the model missed by up to 15.7 percent (fast,
ss) and 13.9 percent (slow, ff). Runs of each target at two and four times its load, with the sizes
held, showed that the delay over R C follows the gain (0.69 for the slow stage, 0.83 for the fast
one) and that the pair's own capacitance acts at 71 to 96 percent of its value at balance. The
model therefore took the steering curve, the normalised ring and Cgs over the swing. The fast
target then moved from 0.35 to 0.45 V, because at 0.35 V its gm R falls to 1.35 at ss and 125 C and
the tool refuses it, and the slow target from 0.5 to 0.35 V, so that the three swings differ.
These changes were made while looking at the same three targets, so the table above is not a
held-out test.

Timing
------

Measured on this machine with 8 cores (``nproc``), wall time, over the runs named:

.. list-table::
   :header-rows: 1
   :widths: 55 25

   * - run
     - time
   * - ``abelo tables``, 18 runs on 8 workers (three runs, one of them in the CI run of da547a9)
     - 23.5 to 33.8 s
   * - ``abelo tables --jobs 2``, the same 18 runs on 2 workers (two runs)
     - 76.9 to 84.7 s
   * - ``abelo size --freq 500e6``, the whole command (two runs)
     - 3.6 to 3.8 s
   * - of which loading the 9 nfet_01v8 tables
     - 0.85 s
   * - of which sizing the ring stage and checking it at the 18 corner points
     - 1.85 s
   * - ``make accuracy``, 9 chain runs on 8 workers (two runs)
     - 55 to 67 s

These are benchmarks, not timed tests.

The ring built from these sizes
-------------------------------

The stage model alone sized the ring stage of the previous release for a planned 30 fF a node, and
that ring ran at 857 to 1316 MHz on the extracted ring_vco (CI run of commit da547a9), because it had
no trim bank and no bus. The ring model now sizes the ring stage, its bias and the trim switch
from the extracted wiring of ring_vco and of phase_sel's ring inputs and the trim bank at every
point of the trim rows; it is described with its results in doc/trim.rst. Against that ring's
bench the stage model runs 7 to 14 percent slow, more than the 1.3 to 6.8 percent of the chain
proof, with the largest errors at the fast corners.
