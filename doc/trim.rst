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

``abelo size --freq 500e6`` at commit d8310ba, from the wiring of the run that the committed file
names, takes a res_xhigh_po_2p85 load 2.21 um long (1629 Ohm), a 245.5 uA tail of five 4 um fingers
at L 1 um, four 2 um pair fingers a side at L 0.15 um, and switch fingers of 0.72 um (the narrowest
whose buses fit; Ron C asks for less, 0.074 rad at ss_hi, 125 C and 1.62 V with these). The ring draws
1.96 mA at the sizing point (tt, 27 C, 1.8 V). Each node carries 75 fF with every switch off at
that point: 18.9 fF of extracted wiring, the 15 fF bus stand-in, 2.8 fF of selector input, 22.1 fF
from the off branches and 16.1 fF of its own stage and the next pair.

With that floor the trim inequality leaves no ring that meets fmin and the span together with the
model's margins (spread 1.509 against a limit of 1.461 for the ring that would meet the span), so
the tool sized the ring to reach 500 MHz at every point and reported the span that it misses. The
ring bench of the CI run of commit d8310ba (``signoff run``, 20 points, extracted ring_vco) read,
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
     - 662 / 737.1
     - 244 / 264.0
     - 418 / 473.1
     - 0.052
     - 0.037
   * - tt, -40 C, 1.98 V
     - 667 / 750.6
     - 245 / 266.8
     - 422 / 483.8
     - 0.053
     - 0.036
   * - tt, 125 C, 1.62 V
     - 618 / 673.4
     - 229 / 246.4
     - 389 / 427.0
     - 0.051
     - 0.033
   * - tt, 125 C, 1.98 V
     - 623 / 686.0
     - 230 / 249.1
     - 393 / 437.0
     - 0.051
     - 0.034
   * - ss_hi, -40 C, 1.62 V
     - 567 / 633.0
     - 185 / 199.5
     - 382 / 433.6
     - 0.050
     - 0.036
   * - ss_hi, -40 C, 1.98 V
     - 572 / 645.3
     - 186 / 201.4
     - 386 / 443.8
     - 0.051
     - 0.037
   * - ss_hi, 125 C, 1.62 V
     - 530 / 578.8
     - 174 / 186.8
     - 356 / 392.0
     - 0.050
     - 0.038
   * - ss_hi, 125 C, 1.98 V
     - 535 / 590.1
     - 175 / 188.7
     - 360 / 401.4
     - 0.049
     - 0.039
   * - ss_lo, -40 C, 1.62 V
     - 759 / 832.7
     - 321 / 344.7
     - 438 / 487.9
     - 0.047
     - 0.035
   * - ss_lo, -40 C, 1.98 V
     - 766 / 848.9
     - 323 / 348.5
     - 443 / 500.4
     - 0.051
     - 0.036
   * - ss_lo, 125 C, 1.62 V
     - 705 / 755.0
     - 300 / 319.0
     - 405 / 436.0
     - 0.050
     - 0.033
   * - ss_lo, 125 C, 1.98 V
     - 711 / 770.0
     - 301 / 322.6
     - 410 / 447.4
     - 0.051
     - 0.033
   * - ff_lo, -40 C, 1.62 V
     - 791 / 877.9
     - 327 / 356.6
     - 464 / 521.4
     - 0.053
     - 0.037
   * - ff_lo, -40 C, 1.98 V
     - 797 / 892.9
     - 329 / 360.5
     - 468 / 532.4
     - 0.061
     - 0.051
   * - ff_lo, 125 C, 1.62 V
     - 735 / 799.7
     - 306 / 331.4
     - 429 / 468.3
     - 0.052
     - 0.034
   * - ff_lo, 125 C, 1.98 V
     - 741 / 814.2
     - 307 / 335.3
     - 433 / 478.9
     - 0.052
     - 0.033
   * - ff_hi, -40 C, 1.62 V
     - 591 / 665.1
     - 188 / 205.5
     - 402 / 459.6
     - 0.049
     - 0.040
   * - ff_hi, -40 C, 1.98 V
     - 595 / 676.5
     - 189 / 207.6
     - 406 / 468.8
     - 0.054
     - 0.038
   * - ff_hi, 125 C, 1.62 V
     - 551 / 608.6
     - 177 / 192.7
     - 374 / 415.9
     - 0.051
     - 0.038
   * - ff_hi, 125 C, 1.98 V
     - 555 / 619.8
     - 178 / 194.8
     - 377 / 424.9
     - 0.051
     - 0.040

trim_fmax, trim_fmin and step_err pass at every point, and trim_span misses at 17 of 20 (392 MHz at
ss_hi, 125 C, 1.62 V). The model reads fmax 7 to 14 percent and fmin 6 to 10 percent below the
bench, with the largest errors at the fast corners, so fmin's 15 percent margin holds, and the span
is worse in the model than on the bench. The bench's spread of fmax (579 to 893 MHz, 1.54) is close
to the model's (1.50). The bench draws 2.07 to 2.73 mA (idd_ma of code 0, with the eight selector
stand-ins at 50 uA each and the bias branch), 2.33 to 2.39 mA at the tt points.

With the documented resistor coefficient the same ring would read fmax 492 MHz and a span of
332 MHz at ss_hi, -40 C and 1.62 V in the model, and the inequality's margin would be -13 percent
against +8 percent as the kit models it.

What it would take
------------------

On the bench the span at ss_hi, 125 C is 0.677 of fmax there, fmin at ff_lo, -40 C is 0.404 of fmax
there, and fmax spreads 1.543 times between the two. Scaling the same ring, the span reaches
500 MHz with fmax near 740 MHz at ss_hi, which puts fmin at ff_lo near 461 MHz, 8 percent inside its
bound, and the ring near 2.5 mA. That would leave about 0.5 mA of the 3 mA block budget for the
selector and the bias, against the 0.75 mA planned for them, so it is not taken.

The off branches are the part of the floor that the layout can most cut: their MIMs sit in series
with 1.4, 3.8, 4.0 and 7.6 fF of plate wiring to vss and the trim lines, where the switch drains
alone would be 0.3 to 2.5 fF. About 7.7 fF of the plate wiring is the metal3 plates themselves,
mostly where units face the dummy ring. With the committed wiring but no plate wiring,
``abelo size`` finds a ring that meets the whole trim rows with the model's margins at 2.23 mA
(span 528 MHz and fmin 370 MHz predicted). A flipped unit, with the metal3 plates on the node and
the top plates switched, was studied and not drawn: Magic's generator brings both plates up to
metal4, and at the present pitch the top-plate nets of a common-centroid array can't all reach
their switches on metal4.
