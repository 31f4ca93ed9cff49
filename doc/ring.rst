Ring oscillator cells
=====================

The ring is eight cml_stage cells closed through a crossed link, so that the eight differential
outputs and their complements give 16 phases 22.5 degrees apart. Each stage is an nfet_01v8 pair
with res_xhigh_po_1p41 loads and an nfet tail on nbias. ring_vco ties every nbias to ibias, which
also feeds a diode-connected mirror finger, so each tail carries eight times the current into ibias.
The buses p[7:0] and n[7:0] are written bit by bit (p0 to p7) in netlists and labels, because
ngspice can't use brackets in node names.

Ports
-----

.. list-table::
   :header-rows: 1

   * - cell
     - port
     - direction
     - function
   * - cml_stage
     - inp, inn
     - in
     - differential input
   * - cml_stage
     - outp, outn
     - out
     - differential output, outp high when inp is high
   * - cml_stage
     - nbias
     - in
     - gate of the tail
   * - ring_vco
     - p0 to p7, n0 to n7
     - out
     - stage k drives pk and nk, and d(k) = pk - nk lags d(k-1) by 22.5 degrees
   * - ring_vco
     - ibias
     - in
     - current into the mirror finger, one eighth of each tail
   * - both
     - vdd, vss
     - supply
     - 1.62 to 1.98 V, and ground with the guard rings

Stage 0 takes n7 on inp and p7 on inn. The trim pins of ring_vco come with the trim bank.

First-cut sizes
---------------

``abelo size --freq 500e6`` writes the first cut from the planned operating point. It takes a
2.4 kOhm load (drawn 1.6 um long, 2412 Ohm nominal, 2.26 um2), a 166.7 uA tail for a 0.4 V swing,
a pair of two 1.61 um fingers a side at L 0.15 um for gm/ID near 10 (gm R of 2), and a tail of
eight 2.5 um fingers at L 1 um. With a 40 fF node floor the frequency law predicts fmax of 920 MHz.

Layout
------

cml_stage is 19.3 by 14.0 um. The pair is one row of fingers (dummy, A, B, B, A, dummy), beside it
the loads (dummy, Rp, Rn, dummy), and the eight tail fingers form a row above. A p+ guard ring
around the cell is also its substrate tap. Dummies have every terminal on one supply, so LVS drops
them as shorted.

ring_vco is 92.0 by 33.3 um. Stages 0 to 3 run left to right in the top row and stages 4 to 7 are
turned by 180 degrees and run back below, so that stage 3 drives stage 4 and stage 7 drives stage 0
straight across the fold. Every link is a 2.0 um wire, and the crossed link adds a 0.7 um jog where
one line passes under the other. The ring wiring stays on li1, met1 and met2, leaving met3 and met4
for the trim bank. The layout build fails when a guard ring is missing or open, or when two links
differ by more than 0.05 um once the jog is taken off.

Measured
--------

From the CI run of commit 30731be (``signoff run signoff/lo_core.toml``, ring bench on the extracted
ring_vco, 20 points: five corners, each at -40 and 125 C and 1.62 and 1.98 V):

.. list-table::
   :header-rows: 1

   * - figure
     - least
     - greatest
     - worst at
   * - fmax_mhz
     - 1466.2
     - 2230.7
     - ss_hi, 125 C, 1.62 V
   * - step_err_deg
     - 0.328
     - 0.351
     - ss_lo, 125 C, 1.98 V
   * - ring_vco.wiring_fF
     - 251.1
     -
     - about 7.2 fF a ring node, 7.8 fF on n7

fmax is far above the 920 MHz of the first cut, because the extracted wiring is about 7 fF a node
against the 10 to 22 fF of the plan's estimate. The trim bank will add the switched capacitance. The
step error is systematic. In the run at tt, -40 C and 1.62 V the worst step is the one from d6 to d7
(0.33 degrees long), and n7 carries 0.45 fF more wiring than the other ring nodes for the crossing.
