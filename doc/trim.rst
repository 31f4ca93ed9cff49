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
end, the extracted wiring of the heaviest ring node, phase_sel's extracted wiring on its ring input,
the selector's stage 1 gates and the off branches. fmax and fmin follow from the delay over R C of
the normalised ring at that point.

phase_sel carries the phase bus to its pairs, so a ring input's wiring couples to other ring lines
that move with it. A capacitor to a line k steps of 22.5 degrees away counts 1 less the correlation
of the two lines' slopes over a cycle of the ring's wave, which is 1 - cos(22.5 k) for a sinusoid.
The ring's edges are steeper, so the model weighs a neighbouring line by the wave that it solves at
the point of narrowest span (0.24 there, against 0.076 for a sinusoid) and the complement by 2. A
capacitor to any other net counts whole. The model takes the mean of the 16 inputs, because the
period is the sum of the stage delays. The sizing repeats until this weighed wire moves by less than
0.05 fF between rounds.

The weights were checked on copies of one ring bench run (extracted ring_vco, lo_bias and phase_sel
at ss_hi, 125 C and 1.62 V, on the sizes of commit 84ee6ba). The run read a span of 495.4 MHz.
With each coupling between lines of different phases replaced by grounded capacitors of its weighed
value, sinusoidal weights read 503.8 MHz and a neighbour weight of 0.15, 0.2 and 0.3 read 500.1,
496.3 and 488.8 MHz. A neighbour therefore behaves like about 0.21 of its capacitance, and the
model's 0.24 errs on the heavy side. The complement replaced by twice its value to ground read
495.3 MHz.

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
``make wiring RUN="..."`` from the last signoff run. The same target writes runs/phase_sel.wiring.json,
which holds each ring input's capacitance to still nets and to the lines 1 to 8 steps away. After
``signoff run``, CI runs ``abelo wiring check`` for both cells, which fails when the cell's wiring_fF
of that run differs from the committed one by more than 10 percent, and for phase_sel also when the
mean capacitance of its ring inputs does. The figures then have to be recorded again and the ring
sized again.

Results
-------

``abelo size --freq 500e6`` at commit df7b13d, from the wiring of the runs that the committed files
name, takes a res_xhigh_po_2p85 load 1.68 um long (1250 Ohm), a 320.1 uA tail of six 4 um fingers
at L 1 um, four 2 um pair fingers a side at L 0.15 um in two-finger groups, and switch fingers of
0.73 um (one finger on the LSB, two about a shared drain on the other branches; Ron C is 0.099 rad at
ss_hi, 125 C and 1.62 V). The ring draws 2.56 mA at the sizing point (tt, 27 C, 1.8 V). Each node
carries 70.6 fF with every switch off at that point: 15.0 fF of ring_vco wiring, 16.6 fF of
phase_sel's wiring as weighed above, 4.4 fF of selector gates, 19.7 fF from the off branches and
14.9 fF of its own stage and the next pair. The trim inequality holds with a margin of 18 percent
(spread 1.47 against a limit of 1.74).

The ring bench of ``signoff run signoff/lo_core.toml`` on the tree of df7b13d (20 points, the
extracted ring_vco, lo_bias and phase_sel, each run from the balanced operating point of Timing of
the first extracted runs, section Ring benches from the balanced operating point) read, predicted /
measured in MHz:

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
     - 902 / 954.6
     - 316 / 340.2
     - 586 / 614.4
     - 0.595
     - 0.647
   * - tt, -40 C, 1.98 V
     - 906 / 967.1
     - 316 / 343.1
     - 589 / 624.0
     - 0.599
     - 0.660
   * - tt, 125 C, 1.62 V
     - 841 / 873.0
     - 296 / 317.7
     - 545 / 555.3
     - 0.552
     - 0.659
   * - tt, 125 C, 1.98 V
     - 842 / 883.2
     - 296 / 320.0
     - 546 / 563.2
     - 0.555
     - 0.659
   * - ss_hi, -40 C, 1.62 V
     - 780 / 822.9
     - 240 / 257.9
     - 539 / 565.0
     - 0.592
     - 0.640
   * - ss_hi, -40 C, 1.98 V
     - 784 / 834.3
     - 241 / 260.0
     - 543 / 574.3
     - 0.597
     - 0.641
   * - ss_hi, 125 C, 1.62 V
     - 727 / 750.8
     - 225 / 241.1
     - 502 / 509.7
     - 0.549
     - 0.647
   * - ss_hi, 125 C, 1.98 V
     - 729 / 760.1
     - 225 / 242.7
     - 504 / 517.4
     - 0.555
     - 0.649
   * - ss_lo, -40 C, 1.62 V
     - 1036 / 1076.7
     - 416 / 443.3
     - 620 / 633.4
     - 0.580
     - 0.648
   * - ss_lo, -40 C, 1.98 V
     - 1041 / 1092.1
     - 417 / 447.2
     - 624 / 644.8
     - 0.588
     - 0.640
   * - ss_lo, 125 C, 1.62 V
     - 960 / 978.0
     - 387 / 410.6
     - 573 / 567.4
     - 0.528
     - 0.674
   * - ss_lo, 125 C, 1.98 V
     - 962 / 990.9
     - 387 / 413.9
     - 575 / 577.1
     - 0.532
     - 0.664
   * - ff_lo, -40 C, 1.62 V
     - 1067 / 1131.2
     - 423 / 457.6
     - 643 / 673.6
     - 0.591
     - 0.650
   * - ff_lo, -40 C, 1.98 V
     - 1070 / 1145.1
     - 424 / 461.6
     - 646 / 683.5
     - 0.600
     - 0.659
   * - ff_lo, 125 C, 1.62 V
     - 992 / 1035.5
     - 396 / 426.5
     - 597 / 609.0
     - 0.550
     - 0.671
   * - ff_lo, 125 C, 1.98 V
     - 992 / 1047.0
     - 395 / 429.7
     - 597 / 617.3
     - 0.553
     - 0.673
   * - ff_hi, -40 C, 1.62 V
     - 801 / 861.4
     - 244 / 265.2
     - 557 / 596.2
     - 0.607
     - 0.650
   * - ff_hi, -40 C, 1.98 V
     - 804 / 872.0
     - 244 / 267.5
     - 560 / 604.5
     - 0.609
     - 0.652
   * - ff_hi, 125 C, 1.62 V
     - 747 / 788.8
     - 229 / 248.4
     - 518 / 540.4
     - 0.578
     - 0.671
   * - ff_hi, 125 C, 1.98 V
     - 748 / 797.7
     - 228 / 250.3
     - 519 / 547.5
     - 0.566
     - 0.658

trim_fmax, trim_fmin, trim_span and step_err pass at every point. The narrowest span is 509.7 MHz
at ss_hi, 125 C, 1.62 V (502 predicted), the highest fmin 461.6 MHz at ff_lo, -40 C, 1.98 V (424
predicted) and the lowest fmax 750.8 MHz at ss_hi, 125 C, 1.62 V (727 predicted). The model reads
fmax 1.8 to 7.8 percent and fmin 5.7 to 8.9 percent below the bench, and the span from 1.0 percent
above to 7.4 percent below it, 1.0 percent above at ss_lo, 125 C, 1.62 V, where the span has 67 MHz
to spare, and 1.5 percent below at ss_hi, 125 C, 1.62 V, where it binds.

The step error is 0.53 to 0.61 degrees at code 0 and 0.18 to 0.25 degrees at code 15
(``make convergence`` at ss_hi, 125 C, 1.62 V and ff_lo, -40 C, 1.98 V), because phase_sel loads its
inputs unequally. Each n line carries about 2 fF more wire than each p line, and p0 and n7 couple to
the vss dummy lines at the ends of the bus. In the copies of the ring bench run of the weight check
above, the cell without its wiring and with 15 fF on each node read 0.08 degrees. The bench draws 3.09 to 3.15 mA at the tt points (idd_ma of code 0, ring,
lo_bias and phase_sel together).

With the documented resistor coefficient the same ring would read a span of 470 MHz at ss_hi,
-40 C and 1.62 V and gm R of 1.42 at ss_lo, 125 C and 1.98 V in the model, and the inequality's
margin would be -3 percent against +18 percent as the kit models it.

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
