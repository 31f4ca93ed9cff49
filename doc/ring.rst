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

Sizes
-----

``abelo size --freq 500e6`` sizes the stage with the gm/ID stage model (doc/sizing.rst) for a
125 ps delay, a 0.4 V swing and a planned external load of 30 fF a node. It takes a 4229 Ohm load
(res_xhigh_po_1p41 drawn 2.83 um long, 3.99 um2), a 94.6 uA tail, a pair of two 2 um fingers a side
at L 0.15 um (gm/ID 13.3, gm R 2.29 at tt), and a tail of six 2 um fingers at L 1 um. The model
predicts fmax of 499 MHz at 38.0 fF a node. The first cut of the previous release took 2412 Ohm,
166.7 uA and a 40 fF node floor from the planned operating point.

Layout
------

cml_stage is 19.3 by 15.0 um. The pair is one row of fingers (dummy, A, B, B, A, dummy), beside it
the loads (dummy, Rp, Rn, dummy), and the six tail fingers form a row above. A p+ guard ring
around the cell is also its substrate tap. Dummies have every terminal on one supply, so LVS drops
them as shorted.

ring_vco is 92.0 by 35.2 um. Stages 0 to 3 run left to right in the top row and stages 4 to 7 are
turned by 180 degrees and run back below, so that stage 3 drives stage 4 and stage 7 drives stage 0
straight across the fold. Every link is a 2.0 um wire, and the crossed link adds a 0.7 um jog where
one line passes under the other. The ring wiring stays on li1, met1 and met2, leaving met3 and met4
for the trim bank. The layout build fails when a guard ring is missing or open, or when two links
differ by more than 0.05 um once the jog is taken off.

Measured
--------

From the CI run of commit da547a9 (``signoff run signoff/lo_core.toml``, ring bench on the extracted
ring_vco, 20 points: five corners, each at -40 and 125 C and 1.62 and 1.98 V):

.. list-table::
   :header-rows: 1

   * - figure
     - least
     - greatest
     - worst at
   * - fmax_mhz
     - 857.0
     - 1315.8
     - ss_hi, 125 C, 1.62 V
   * - step_err_deg
     - 0.290
     - 0.384
     - ss_hi, -40 C, 1.62 V
   * - ring_vco.wiring_fF
     - 228.2
     -
     - 7.4 to 7.6 fF a ring node, 8.0 fF on n7

The ring bench ramps the supply up over 1 ns and kicks p0 at 1.5 ns. Solved at full supply, the
operating point at tt, -40 C and 1.62 V settled with 98 V on n3 (the behavioural body of
res_xhigh_po gives Newton a second, unphysical root), and that run read 294 MHz and a 103 degree
step error. The ramp came in with the sized ring and removed it.

fmax is far above 500 MHz, because each node carries about 7.5 fF of wiring and the selector inputs,
not the 30 fF planned with the trim bank. The step error is small but not yet a settled figure.
With the same sizes, the ramped start moved it at ss_hi, -40 C and 1.62 V from 0.296 to
0.395 degrees, so 20 ns of settling is short. The convergence check of the trimmed ring's bench
will set the length.
