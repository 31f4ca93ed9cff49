Trim bank and ring model
========================

Every ring node carries one slice of the trim bank, so the ring's frequency can be set against
process spread by a 4-bit code shared by all sixteen slices. A slice holds four binary-weighted
branches of cap_mim_m3_1 units drawn 2 um square (1, 2, 4 and 8 units on trim0 to trim3). Each
branch's units hang from the ring node, and each branch has one nfet_01v8 switch from its plate to
vss, gated by its trim bit. Code 0 leaves every switch off and gives fmax; code 15 turns every switch
on and gives fmin.

Ports
-----

.. list-table::
   :header-rows: 1

   * - cell
     - port
     - direction
     - function
   * - trim_bank
     - node
     - inout
     - the ring node that the slice loads
   * - trim_bank
     - trim0 to trim3
     - in
     - branch k on when trimk is at vdd; 1, 2, 4 and 8 units
   * - trim_bank
     - vss
     - supply
     - switch sources, dummy units and the guard ring
   * - ring_vco
     - trim0 to trim3
     - in
     - the same code to all sixteen slices

The trim lines are static. The bus is written bit by bit (trim0 to trim3), as p[7:0] and n[7:0] are.

Capacitance of the bank
-----------------------

The kit's model of cap_mim_m3_1 is C = ca (w + dw)(l + dw), where the edge growth dw is 0.15 um
nominal and moves by 0.095 um with the capacitor corner, and ca is 2.0 fF/um2 nominal. A 2 um unit
therefore moves by +22 and -19 percent, far more than the area term alone (11.5 percent).

.. list-table::
   :header-rows: 1

   * - corner
     - ca (fF/um2)
     - dw (um)
     - one unit (fF)
     - 15 units (fF)
   * - low
     - 1.78
     - 0.055
     - 7.517
     - 112.8
   * - nominal
     - 2.00
     - 0.150
     - 9.245
     - 138.7
   * - high
     - 2.23
     - 0.245
     - 11.239
     - 168.6

The extracted slice adds two things that the kit's MIM model leaves out: a fringe from the node to
the switched plates (about 11.7 fF a node), which switches with the branches, and the capacitance of
each switched plate to vss and the trim lines, which sits in series with its branch's MIM while the
switch is off. ``abelo wiring record`` reads both from the extracted netlist, branch by branch.

Switch
------

The on resistance of an nfet_01v8 at L 0.15 um near zero VDS is taken from the gm/ID tables: ID =
a VDS - b VDS^2 is laid through the two least swept VDS (0.2 and 0.4 V) and 1/a is the resistance
times the width. At ss, 125 C and a 1.62 V gate this reads 1414 Ohm um, against 1425 Ohm um from
ngspice at 10 mV (``tests/test_trim.py``). Above the swept 1.8 V of gate the switch is taken at
1.8 V, where it conducts less.

Each branch's switch keeps Ron C at most 0.1 / omega at fmax, with the MSB's eight units at the
point's capacitor corner and the point's own fmax, gate voltage and process. The widest demand over
the 20 points sets one finger width per unit, and the switch of branch k is drawn as weight x that
width, split over trim.switch.fingers[k] fingers (1 or 2), so Ron C is the same on every branch. The switch follows fmax, and fmax follows
the switch's off capacitance, so the two are iterated. A width that was tried and asked for more is
not taken again, so a round between two grid steps ends on the wider one.

With every switch off, each branch loads the node with its MIM and fringe in series with its switch
drain and its plate's extracted capacitance. The drain is cdd of the tables at zero VGS. Where two
fingers share one drain, its junction (the tables' cjd) is cut to 0.33 / 0.58 of two end drains,
because Magic's generator draws the diffusion between two gates 0.33 um long and an end one 0.29 um. With every switch on the
node carries the whole switched capacitance in place of those series terms.

Ring model
----------

The ring model uses the stage model of the sizing core (doc/sizing.rst) at each of the 20 points of
the trim rows, which it reads from the locked limits: five corners, each at -40 and 125 C and at
1.62 and 1.98 V. At each point the load resistor takes the resistor corner of that corner (sheet
resistance 1700, 2000 or 2300 Ohm and the head factor), the tail current is what the ring bench's
bias resistor gives there, and the node is the stage's own drain, the next pair's gate, the resistor
end, the extracted wiring of the heaviest ring node, the phase bus stand-in of 15 fF, the selector's
stage 1 input and the off branches. fmax and fmin follow from the delay over R C of the normalised
ring at that point.

The trim inequality bounds the spread s of fmax between the fastest and slowest points:
s <= ((F + C) / F) at the fastest point times C / (F + C) at the slowest, with F the node with every
switch off and C what turning them all on adds. A spread past the limit can't be trimmed by any ring
current, and the tool stops with a message that names the limit.

Sizing
------

``abelo size --freq 500e6`` chooses the load resistor, the tail current and the pair so that at
every point the model's fmax and span reach 500 MHz and its fmin stays 15 percent below it. The
model's delays run long against the extracted ring (fmax 1 to 9 and fmin 6 to 10 percent below the
bench in the run below), and that under-read is the only margin that fmax and the span get. A
further 5 percent on them left no ring that also held fmin's margin. fmin gets no such cover from
the model, so it keeps the larger margin. The pair starts at two fingers a side and widens until
gm R is at least 1.5 at every point, because every finger costs current. For each pair the stage
delay at the sizing point (tt, 27 C, 1.8 V) is scaled by the ratio by which the worst fmax or span
missed or cleared its bound, until it clears it by less than 1 percent. The result is the ring of
least current that meets the trim rows with those margins. Where no ring does, the tool takes the
ring of least current that reaches 500 MHz at every point and reports the span that it misses.

The tails sit at gm/ID 6. All the tail fingers hang on ibias, and at gm/ID 8 their gate capacitance
over the mirror's gm settled the bias in about 10 ns, so that the ring bench's windows saw the
amplitude still falling.

Resistor temperature coefficient
--------------------------------

The kit's model of res_xhigh_po has no temperature dependence, because ngspice drops tc1 and tc2 on
its behavioural body. The documented coefficients are tc1 = -2.47e-3 and tc2 = 2.7e-6 about 25 C, so
a body is 17 percent higher at -40 C and 22 percent lower at 125 C. The tool sizes the ring as the
kit models it, which is what sign-off sees, and then judges the same ring with both the load and the
bias resistor scaled by the coefficient. It reports both inequality margins and every bound that
the second case misses. The study bench that scales the resistors in simulation is still open.

Extracted wiring
----------------

A clean clone has no signoff report, so the wiring that the model reads is committed in
runs/ring_vco.wiring.json with the run that measured it. It holds ring_vco.wiring_fF, the floor of
each ring node, and each node's fringe and plate capacitances by branch, written by
``make wiring RUN="..."`` from the last signoff run. After ``signoff run``, CI runs
``abelo wiring check``, which fails when ring_vco.wiring_fF of that run differs from the committed one
by more than 10 percent. The figure then has to be recorded again and the ring sized again.

Results
-------

``abelo size --freq 500e6`` at commit 324b04d, from the wiring of the run that the committed file
names, takes a res_xhigh_po_2p85 load 1.8 um long (1336 Ohm), a 299.5 uA tail of six 4 um fingers
at L 1 um, four 2 um pair fingers a side at L 0.15 um in two-finger groups, and switch fingers of
0.72 um (one finger on the LSB, two about a shared drain on the other branches; Ron C is 0.099 rad at
ss_hi, 125 C and 1.62 V). The ring draws 2.40 mA at the sizing point (tt, 27 C, 1.8 V), which leaves
0.60 mA of the block's 3 mA for the bias and one selector, against the 0.75 mA planned for them.
Each node carries 67.3 fF with every switch off at that point: 15.1 fF of extracted wiring, the
15 fF bus stand-in, 2.8 fF of selector input, 19.6 fF from the off branches and 14.8 fF of its own
stage and the next pair. The trim inequality holds with a margin of 23 percent (spread 1.48 against
a limit of 1.82).

The ring bench of ``signoff run signoff/lo_core.toml`` at commit 0e7a01b (the ring of 324b04d, 20
points, extracted ring_vco, each run from the balanced operating point of Timing of the first
extracted runs, section Ring benches from the balanced operating point) read, predicted / measured
in MHz:

.. list-table::
   :header-rows: 1
   :widths: 26 16 16 16 13 13

   * - point
     - fmax
     - fmin
     - span
     - step_err_deg
     - code_err_deg
   * - tt, -40 C, 1.62 V
     - 887 / 939.7
     - 301 / 324.8
     - 586 / 614.9
     - 0.098
     - 0.049
   * - tt, -40 C, 1.98 V
     - 893 / 953.5
     - 302 / 328.1
     - 591 / 625.5
     - 0.083
     - 0.056
   * - tt, 125 C, 1.62 V
     - 827 / 854.0
     - 282 / 302.8
     - 545 / 551.2
     - 0.081
     - 0.046
   * - tt, 125 C, 1.98 V
     - 832 / 866.5
     - 283 / 305.8
     - 549 / 560.7
     - 0.081
     - 0.045
   * - ss_hi, -40 C, 1.62 V
     - 766 / 808.9
     - 228 / 245.5
     - 537 / 563.4
     - 0.095
     - 0.056
   * - ss_hi, -40 C, 1.98 V
     - 772 / 821.3
     - 229 / 247.8
     - 542 / 573.5
     - 0.083
     - 0.050
   * - ss_hi, 125 C, 1.62 V
     - 715 / 734.8
     - 214 / 229.5
     - 500 / 505.3
     - 0.080
     - 0.045
   * - ss_hi, 125 C, 1.98 V
     - 720 / 745.8
     - 215 / 231.6
     - 505 / 514.2
     - 0.086
     - 0.046
   * - ss_lo, -40 C, 1.62 V
     - 1018 / 1057.3
     - 397 / 423.7
     - 621 / 633.5
     - 0.080
     - 0.044
   * - ss_lo, -40 C, 1.98 V
     - 1026 / 1074.0
     - 399 / 428.1
     - 627 / 645.9
     - 0.082
     - 0.048
   * - ss_lo, 125 C, 1.62 V
     - 942 / 953.3
     - 369 / 391.4
     - 573 / 561.9
     - 0.082
     - 0.045
   * - ss_lo, 125 C, 1.98 V
     - 949 / 968.2
     - 371 / 395.4
     - 578 / 572.8
     - 0.078
     - 0.045
   * - ff_lo, -40 C, 1.62 V
     - 1051 / 1115.4
     - 405 / 438.3
     - 646 / 677.1
     - 0.089
     - 0.048
   * - ff_lo, -40 C, 1.98 V
     - 1057 / 1131.0
     - 407 / 442.9
     - 651 / 688.2
     - 0.100
     - 0.051
   * - ff_lo, 125 C, 1.62 V
     - 976 / 1012.2
     - 378 / 407.0
     - 598 / 605.2
     - 0.084
     - 0.045
   * - ff_lo, 125 C, 1.98 V
     - 982 / 1026.8
     - 379 / 411.3
     - 602 / 615.5
     - 0.084
     - 0.046
   * - ff_hi, -40 C, 1.62 V
     - 789 / 850.4
     - 232 / 252.9
     - 557 / 597.5
     - 0.084
     - 0.049
   * - ff_hi, -40 C, 1.98 V
     - 794 / 862.3
     - 233 / 255.5
     - 561 / 606.8
     - 0.085
     - 0.049
   * - ff_hi, 125 C, 1.62 V
     - 736 / 774.3
     - 218 / 236.7
     - 518 / 537.6
     - 0.082
     - 0.061
   * - ff_hi, 125 C, 1.98 V
     - 741 / 785.6
     - 219 / 239.2
     - 522 / 546.3
     - 0.068
     - 0.046

trim_fmax, trim_fmin, trim_span and step_err pass at every point. The narrowest span is 505.3 MHz
at ss_hi, 125 C, 1.62 V (500.4 predicted), the highest fmin 442.9 MHz at ff_lo, -40 C, 1.98 V (406.6
predicted) and the lowest fmax 734.8 MHz at ss_hi, 125 C, 1.62 V (714.5 predicted). The model reads
fmax 1 to 9 percent and fmin 6 to 10 percent below the bench, and the span from 2 percent above to
8 percent below it, 2 percent above at ss_lo, 125 C, where the span has 62 MHz to spare, and 1.0
percent below at ss_hi, 125 C, 1.62 V, where it binds. Until commit a95adf0 the bench ramped the
supply, which left the bottom plates of the off branches charged near vdd and read fmax 2 to 3
percent higher (528.9 MHz of span at ss_hi, 125 C, 1.62 V on the tree of 324b04d). The bench draws
2.75 to 2.82 mA at the tt points (idd_ma of code 0, with the eight selector stand-ins at 50 uA each
and the bias branch).

With the documented resistor coefficient the same ring would read a span of 468 MHz at ss_hi,
-40 C and 1.62 V and gm R of 1.44 at ss_lo, 125 C and 1.62 V in the model, and the inequality's
margin would be +0.7 percent against +23 percent as the kit models it.

Node floor
----------

The first ring sized this way (commit d8310ba) carried 75 fF a node and could not meet the span
within the budget. Three passes cut it to 67.3 fF:

- The pair's fingers were regrouped two about each drain, and the stage's drain and source metal was
  cut back to its tracks. Each node's extracted wiring fell from 18.3 to 14.6 fF, most of it
  coupling to the tail, and the pair's drain junction to 0.57 of what it was.
- The wider switches were drawn as two fingers about one drain, which cut their drain junction to
  0.57 and their plate wiring a little (16.8 to 16.1 fF a slice).
- The model was given the shared drains (the tables now carry the drain junction, cjd), and the
  margin on fmax and the span was dropped to the model's own under-read.

Tried and dropped: a metal5 spine over the centre column raised the node's capacitance to vss in the
slice from 3.2 to 4.6 fF, because the extraction sees the minimum-width metal5 face the substrate.
The switch tracks jogged into the column gaps of the bottom dummy row added 0.1 to 0.3 fF a branch.
Extracting the slice with parts of its wiring removed, of the 15.7 fF of plate capacitance to vss,
6.6 fF is the plates themselves, 6.8 fF the
tracks and the bus and 2.3 fF the switch drain wiring. A flipped unit, with the metal3 plates on the
node and the top plates switched, was studied and not drawn: Magic's generator brings both plates up
to metal4, and at the present pitch the top-plate nets of a common-centroid array can't all reach
their switches on metal4.
