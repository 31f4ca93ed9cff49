Mismatch of the phase steps
===========================

Every phase of the ring is a sum of stage delays, so device mismatch moves the phase steps and,
through their partial sums, the phase of every code. The step_sigma row holds the sigma of the step
across the crossed link, over 40 mismatch samples at tt, 27 C and 1.8 V with the trim at the code
nearest 500 MHz, to 1 degree. We hold a target of our own beside it: at least 99 percent of parts
with every code within 2 degrees at tt, after the selector's residual pull of 0.5 degrees, so within
1.5 degrees for the ring alone. ``abelo size --freq`` predicts both from the kit's mismatch
coefficients and the ring model, writes them to the mismatch block of build/sizes/lo_core.json and
prints one line with the step sigma, the worst code sigma and the yield.

Sources
-------

Each stage has three sources common to its two sides and two that differ between them. Every drawn
pair finger, tail finger, MIM unit and load resistor is one kit instance with its own draw in the
extracted ring, so a device of n fingers averages n draws.

.. list-table::
   :header-rows: 1
   :widths: 14 36 30 20

   * - source
     - what varies
     - kit term of one instance
     - sigma at these sizes
   * - load
     - mean of the stage's two loads
     - body 4.64e-2 over sqrt(w l), heads 6.3e-2 over sqrt(w), one draw for both heads
     - 1.93 percent a load, 1.36 percent for the mean
   * - tail
     - tail current, through the tail's threshold times gm/ID (5.86 at tt)
     - 3.356 mV over sqrt(l w), times the kit's delvto geometry factors
     - 1.84 mV a finger, six fingers, 0.44 percent
   * - trim
     - mean capacitance of the stage's two nodes, through the units that are on
     - 4.7e-3 over sqrt(wc lc), with the edge growth in wc and lc
     - 0.219 percent a unit, six units of a 119.6 fF node at code 6, 0.029 percent
   * - load sides
     - half the difference of the two loads
     - as load
     - 1.36 percent
   * - pair
     - threshold of side a less side b, over the swing
     - as tail
     - 11.2 mV a 2 um finger, four a side, 7.9 mV or 1.98 percent of the swing

The coefficients stand in abelo/kit.py, and the tests read them back from the kit's model files.

Model
-----

The two readings of a phase, rising and falling crossing, move in opposite directions when the two
sides of a stage differ, and the mean of both edges cancels that at first order. Swapping the sides
of every stage turns each output into its complement, which moves every phase read this way by
exactly 180 degrees and leaves every step as it was. A side difference changes sign under that swap,
so a step can depend on it only in even powers. A change common to both sides (a load, the tail
current, the node capacitance) moves the stage's delay at first order.

We hold this against a normalised ring in which each side of each stage is a first-order node of its
own. The drop D on each side, over the nominal I R, follows c dD/dt = i (1 -+ s) / 2 - D / r in units
of R C, where r, c and i are that side's load, capacitance and tail current against nominal, and s is
the stage model's steering curve at tt taken at the stage's input less its offset. A tail current
that moves takes the steering curve recomputed at that current. The rings run 150 R C to settle and
150 R C more at steps of 0.05 R C, and the phases are read by the benches' own code, on both edges.
Every source of stage 0 is moved by 1 percent either way (the offset by 1 percent of the swing) in one
batch of rings. The odd part of the change is the first-order sensitivity, and the even part is the
second order. Because the ring is the same from every stage, a source at stage m moves the crossed
step as a source at stage 0 moves the delay of stage -m, so the variance of the crossed step is the
sum of the squares of the stage 0 pattern, summed over sources.

First-order delay changes of every stage for a 1 percent change at stage 0, in degrees:

.. list-table::
   :header-rows: 1

   * - source
     - stage 0
     - stage 1
     - stage 2
     - stage 3
     - stages 4 to 7
   * - load
     - +0.168
     - -0.036
     - -0.026
     - -0.021
     - -0.021
   * - trim
     - +0.162
     - +0.002
     - -0.025
     - -0.028
     - -0.028
   * - tail
     - +0.022
     - -0.039
     - -0.003
     - +0.004
     - +0.004
   * - load sides
     - +0.0001
     - 0.0000
     - -0.0001
     - 0.0000
     - 0.0000
   * - pair
     - +0.0001
     - +0.0001
     - -0.0001
     - 0.0000
     - 0.0000

- A load 1 percent up slows its own stage by 0.168 degrees, against 0.197 for a delay that scales
  with R, and the next stage is faster because the larger swing drives it harder. The period takes
  up the rest, so the eight changes add to zero.
- The tail current moves the swing but not the time constant. More current widens the pair's
  steering, so the stage is a little slower, and its larger swing speeds up the next stage more.
- The side differences have no first order that the reading can resolve (at most 1.3e-4 degrees
  per percent, against 0.168 for the load, and within the reading's noise). Their even part at one sigma at one stage is 0.0025 degrees
  for the loads and 0.0046 degrees for the pair.

Code j (j of 1 to 7) is d(j) against d0, so its error is the sum of the delay errors of stages 1 to j.
Code 8 is the complement of d0 and stays exactly 180 degrees from it, and codes 9 to 15 repeat codes
1 to 7. The same linear map gives every code's sigma, and a fixed-seed Gaussian draw of all sources
at all stages (numpy's default_rng, seed 1, 200000 parts) gives the worst code error of each part and
the share of parts whose worst code stays within 1.5 degrees.

The model holds the node capacitance and the steering fixed against the small moves of the common
level that a load or tail change brings. It leaves out the pair's common threshold (it moves only the
tail's drain), the trim switches' thresholds (their Ron C is at most 0.1 radian), the units that are
off (each in series with its switch drain and plate), the difference between the two nodes' MIM
units (a side difference, and smaller than the loads'), the mirror input (common to every stage) and
the selector's devices on each node. Differences of wiring between nodes are no mismatch and show in
step_err_deg of the ring bench. The code is the model's, found by the rule that the ring_mc deck
uses (trim.nearest_code, the period linear in the code), but from the model's fmax and fmin, which
read 1 to 10 percent below the bench, so the bench's own search can take a neighbouring code. Only
the trim term moves with the code.

Predicted
---------

``abelo size --freq 500e6`` at commit 262601c (the sizes that ``make mc500`` built and ran, the ring
of Trim bank and ring model, section Results) reads fmax 863 MHz and fmin 293 MHz at tt, 27 C and
1.8 V and takes code 6 (485 MHz).

.. list-table::
   :header-rows: 1

   * - figure
     - predicted
   * - step sigma across the crossed link
     - 0.247 deg
   * - share of its variance
     - load 99.3, tail 0.7, trim 0.04, load sides and pair below 0.001 percent
   * - sigma of codes 1 to 7 (9 to 15 the same, code 8 zero)
     - 0.247, 0.313, 0.343, 0.353, 0.343, 0.313, 0.247 deg
   * - worst code error of a part, median and 90th percentile
     - 0.452 and 0.730 deg
   * - parts with every code within 1.5 deg
     - 99.99 percent (0.999935), against a target of 99

``python -m abelo.mismatch build/sizes/lo_core.json --rings 400`` at commit 159f50d drew 400
normalised rings with every source of every stage at once. Their crossed step has a sigma of
0.2397 degrees, against 0.2402 from the first-order map on the same draws, and the first order
leaves 0.0117 degrees rms of it out. That adds under 0.001 degrees to the step sigma in quadrature.

Measured
--------

The ring_mc bench reads the step across the crossed link (the step from -d7 to d0) on the extracted
ring at tt, 27 C and 1.8 V, one mismatch sample a run with seeds 1 and up, at the trim code that its
own search puts nearest 500 MHz, and prints the worst code error of each sample as code_err_deg. The
500 samples are ``make mc500`` at commit 262601c (14 minutes on 8 cores). signoff gives sample N seed
N, so its first 40 samples are the 40 of the step_sigma row, and ``python -m abelo.mc`` reads them
apart.

.. list-table::
   :header-rows: 1

   * - figure
     - predicted
     - 40 samples
     - 500 samples
   * - step_deg, mean
     - 22.5 deg
     - 22.502 deg
     - 22.491 deg
   * - step sigma
     - 0.247 deg
     - 0.242 deg
     - 0.225 deg
   * - step_deg farthest from 22.5
     -
     - 21.930 deg
     - 21.815 deg
   * - worst code error, median
     - 0.452 deg
     - 0.428 deg
     - 0.420 deg
   * - worst code error, 90th percentile
     - 0.730 deg
     - 0.737 deg
     - 0.717 deg
   * - worst code error, largest
     -
     - 0.830 deg
     - 1.162 deg
   * - parts with every code within 1.5 deg
     - 99.99 percent
     - 40 of 40
     - 500 of 500
   * - trim code taken
     - 6
     - 6 (26), 7 (14)
     - 6 (360), 7 (140)

The model reads the step sigma 10 percent above the 500 samples, whose own sigma is known to about
3 percent, and the median worst code error 8 percent above. Both sit well inside the 1 degree of the
row and the 1.5 degrees of our code target. tests/test_mismatch.py holds the prediction against
the 40 samples of the step_sigma row as recorded in runs/ring_mc.samples.csv, within 30 percent for
the step sigma and for the median worst code error.
