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
the 20 points sets one finger width per unit, and the switch of branch k is drawn as one finger of
weight x that width, so Ron C is the same on every branch. The switch follows fmax, and fmax follows
the switch's off capacitance, so the two are iterated. A width that was tried and asked for more is
not taken again, so a round between two grid steps ends on the wider one.

With every switch off, each branch loads the node with its MIM and fringe in series with its switch
drain (cdd of the tables at zero VGS) and its plate's extracted capacitance. With every switch on the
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
every point fmax and the span clear 500 MHz by 5 percent and fmin stays 15 percent below it. The
stage model's delays ran long against the extracted ring, more at the fast corners (the model read
fmin 9 percent low at ff_lo, -40 C, 1.62 V), so fmin keeps the larger margin. The pair starts at two
fingers a side and widens until gm R is at least 1.5 at every point, because every finger costs
current. For each pair the stage delay at the sizing point (tt, 27 C, 1.8 V) is scaled by the ratio
by which the worst fmax or span missed or cleared its bound, until it clears it by less than 1
percent. The result is the ring of least current that meets the trim rows with those margins.

The tails sit at gm/ID 6. All 80 tail fingers hang on ibias, and at gm/ID 8 their gate capacitance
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

The sizes of the tree of commit 83a46ab, from the wiring of the run that the committed file names:
a res_xhigh_po_2p85 load 2.17 um long (1600 Ohm), a 249.9 uA tail of five 4 um fingers at L 1 um,
four 2 um pair fingers a side at L 0.15 um, and switch fingers of 0.72 um (the narrowest whose
buses fit; Ron C asks for 0.53 um at ss_hi, 125 C and 1.62 V). The ring draws 2.00 mA at the sizing
point. Each node carries 76 fF with every switch off at tt, 27 C: 18.9 fF of extracted wiring, the
15 fF bus stand-in, 2.8 fF of selector input, 23.4 fF from the off branches and 16.1 fF of its own
stage and the next pair.

With that floor the trim inequality leaves no ring that meets fmin and the span together, so the
tool sized the ring to reach 500 MHz at every point and reports the span that it misses. The ring
bench of ``signoff run signoff/lo_core.toml`` on that tree (20 points, extracted ring_vco) read,
predicted / measured in MHz:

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
     - 662 / 735.4
     - 248 / 268.1
     - 414 / 467.3
     - 0.049
     - 0.040
   * - tt, -40 C, 1.98 V
     - 667 / 748.7
     - 249 / 271.0
     - 418 / 477.7
     - 0.051
     - 0.038
   * - tt, 125 C, 1.62 V
     - 618 / 672.0
     - 232 / 250.3
     - 385 / 421.7
     - 0.052
     - 0.035
   * - tt, 125 C, 1.98 V
     - 622 / 684.4
     - 234 / 253.0
     - 389 / 431.4
     - 0.050
     - 0.033
   * - ss_hi, -40 C, 1.62 V
     - 566 / 631.2
     - 188 / 202.7
     - 378 / 428.5
     - 0.045
     - 0.034
   * - ss_hi, -40 C, 1.98 V
     - 571 / 643.2
     - 189 / 204.7
     - 382 / 438.5
     - 0.050
     - 0.035
   * - ss_hi, 125 C, 1.62 V
     - 530 / 577.2
     - 177 / 189.8
     - 353 / 387.4
     - 0.048
     - 0.036
   * - ss_hi, 125 C, 1.98 V
     - 534 / 588.3
     - 178 / 191.7
     - 356 / 396.6
     - 0.048
     - 0.035
   * - ss_lo, -40 C, 1.62 V
     - 760 / 831.6
     - 326 / 349.9
     - 434 / 481.7
     - 0.050
     - 0.035
   * - ss_lo, -40 C, 1.98 V
     - 767 / 847.7
     - 328 / 353.8
     - 438 / 493.9
     - 0.050
     - 0.033
   * - ss_lo, 125 C, 1.62 V
     - 705 / 754.1
     - 304 / 323.8
     - 401 / 430.3
     - 0.048
     - 0.032
   * - ss_lo, 125 C, 1.98 V
     - 712 / 768.9
     - 306 / 327.4
     - 405 / 441.5
     - 0.050
     - 0.032
   * - ff_lo, -40 C, 1.62 V
     - 792 / 876.5
     - 333 / 362.0
     - 459 / 514.6
     - 0.051
     - 0.036
   * - ff_lo, -40 C, 1.98 V
     - 797 / 891.4
     - 334 / 366.0
     - 463 / 525.4
     - 0.053
     - 0.038
   * - ff_lo, 125 C, 1.62 V
     - 736 / 798.6
     - 311 / 336.5
     - 425 / 462.2
     - 0.051
     - 0.033
   * - ff_lo, 125 C, 1.98 V
     - 741 / 812.9
     - 312 / 340.4
     - 428 / 472.5
     - 0.051
     - 0.034
   * - ff_hi, -40 C, 1.62 V
     - 590 / 662.9
     - 192 / 208.9
     - 398 / 454.0
     - 0.052
     - 0.037
   * - ff_hi, -40 C, 1.98 V
     - 594 / 674.1
     - 192 / 211.1
     - 401 / 463.1
     - 0.053
     - 0.037
   * - ff_hi, 125 C, 1.62 V
     - 550 / 606.8
     - 180 / 195.8
     - 370 / 411.0
     - 0.051
     - 0.036
   * - ff_hi, 125 C, 1.98 V
     - 554 / 617.8
     - 181 / 198.0
     - 374 / 419.8
     - 0.050
     - 0.035

trim_fmax, trim_fmin and step_err pass at every point, and trim_span misses at 18 of 20. The model
reads fmax 7 to 14 percent and fmin 6 to 10 percent below the bench, with the largest errors at
the fast corners, so fmin's 15 percent margin holds and the span is worse on paper than on the
bench. The bench's spread of fmax (577 to 891 MHz, 1.54) is close to the model's (1.51). The bench
draws 2.10 to 2.77 mA (idd_ma of code 0, with the selector stand-ins and the bias).

With the documented resistor coefficient the same ring would read fmax 492 MHz and a span of
329 MHz at ss_hi, -40 C and 1.62 V, and the inequality's margin would be -15 percent against
+5 percent as the kit models it.

What it would take
------------------

The span at ss_hi, 125 C needs fmax there near 750 MHz, which would put fmin at ff_lo, -40 C near
470 MHz on the bench, inside 500 MHz by about 6 percent, and the ring near 2.6 mA. The off branches
are the part of the floor that the layout can most cut: their MIMs sit in series with 1.7, 5.2, 4.0
and 8.0 fF of plate wiring to vss and the trim lines, where the switch drains alone would be 0.3 to
2.5 fF. With the committed wiring but no plate wiring, ``abelo size`` finds a ring that meets the
whole trim rows with the model's margins at 2.23 mA (span 528 MHz and fmin 370 MHz predicted).
