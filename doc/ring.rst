Ring oscillator cells
=====================

The ring is eight cml_stage cells closed through a crossed link, so that the eight differential
outputs and their complements give 16 phases 22.5 degrees apart. Each stage is an nfet_01v8 pair
with res_xhigh_po loads and an nfet tail on nbias, and every ring node carries a trim_bank slice
(doc/trim.rst). ring_vco ties every nbias to ibias, which also feeds a diode-connected mirror finger
as wide as one tail finger, so each tail carries the current into ibias once for every finger (five
times at these sizes). The buses p[7:0] and n[7:0] are written bit by bit (p0 to p7) in netlists
and labels, because ngspice can't use brackets in node names.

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
     - trim0 to trim3
     - in
     - trim code, bit k switches 2^k units on every node
   * - ring_vco
     - ibias
     - in
     - current into the mirror finger, one tail finger's share
   * - trim_bank
     - node
     - inout
     - the ring node, on the top plate of every unit
   * - trim_bank
     - trim0 to trim3
     - in
     - gate of the switch of branch k
   * - cml_stage, ring_vco
     - vdd
     - supply
     - 1.62 to 1.98 V
   * - all
     - vss
     - supply
     - ground, with the guard rings

Stage 0 takes n7 on inp and p7 on inn. ring_vco carries one trim_bank slice on every node, trim_pk
on pk and trim_nk on nk.

Sizes
-----

``abelo size --freq 500e6`` sizes the stage, lo_bias (Reference-to-current bias) and the trim switch
with the ring model (Trim bank and ring model), from the extracted wiring of ring_vco and of
phase_sel's ring inputs committed in runs/ring_vco.wiring.json and runs/phase_sel.wiring.json. At
commit df7b13d it took a 1250 Ohm load (res_xhigh_po_2p85 drawn 1.68 um long), a 320.1 uA tail of
six 4 um fingers at L 1 um and gm/ID 6, a pair of four 2 um fingers a side at L 0.15 um in
two-finger groups (gm/ID 11.1, gm R 1.95 at tt and at least 1.68 at the 20 points of the trim rows),
and switch fingers of 0.73 um. The ring draws 2.56 mA at tt, 27 C and 1.8 V. The tail fingers are
4 um wide, twice the swept width, to halve the devices of the extracted ring. The same command
predicts the mismatch sigma of the phase steps and the share of parts whose every code holds
(Mismatch of the phase steps).

Layout
------

cml_stage is 27.1 by 16.1 um. The pair is one row of two-finger groups, each on its own island with
the drain between its two gates (dummy, B A A B, dummy), beside it the loads (dummy, Rp, Rn,
dummy), and the tail fingers form a row above. A shared drain extracts at 0.33 um2 and 2.33 um a
finger against 0.58 um2 and 4.58 um for a finger of its own, so the drain junction falls to 0.57 of
its area and 0.51 of its perimeter, not to exactly half. Magic's generator contacts the two gates
of a group at opposite ends, so a poly strap joins them on the gate bus side. With an odd number of
groups a side (2, 6, 10 fingers) the row ends in B A and the centroids of the two sides stand one
group pitch divided by that number apart. The outp and outn buses run 0.7 um either side of the
tail bus. At 0.5 um they put 0.2 fF more on each node to the tail and 0.35 fF more between p and n.
At 0.84 um the p to n coupling fell by another 0.17 fF, but the coupling to the neighbouring
stage's node grew and the node floor rose by 0.1 fF. Each drain carries metal1 only across its own
track and each source only across the tail track, which took about 40 percent of the output to tail
coupling away. outn runs straight to its pin on metal2 and the outp arm dips under it on metal1,
while inn dips under the inp arm, so every ring node has one dip but p7, which has two. A p+ guard
ring around the cell is also its substrate tap. Dummies have every terminal on one supply, so LVS
drops them as shorted.

trim_bank is 16.8 by 40.4 um. Its 15 units of cap_mim_m3_1 are drawn one at a time by Magic's
generator, 2 um square and turned so that each bottom plate contact lies above its plate. The
generator's own arrays join the bottom plates of a column, and we need four separate branches, so
the units are placed and wired here. They stand in five rows of three inside a ring of 20 dummy
units, at a pitch of 3.6 by 5.06 um, which keeps metal3 1.4 um from the next MIM (capm.11 asks for
1.34 um). The LSB unit sits at the centre and the other branches take the pairs mirrored about it,
nearest pairs first, so every branch has its centroid on the centre unit (rows from the top, 3 is
the MSB, d a dummy)::

    d d d d d
    d 3 3 3 d
    d 3 2 2 d
    d 1 0 1 d
    d 2 2 3 d
    d 3 3 3 d
    d d d d d

- The top plates are joined on met4 by one line through each used row and a spine that leaves
  through the top dummy row, where the node port is. The spine in the column gap costs about
  0.4 fF to vss between the used rows and 0.6 fF from the top row out. Most of the node's 3.2 fF
  to vss in the slice is in the rows, where the extraction sees the met4 over each top plate face
  the substrate.
- We tried a met5 spine over the centre column, with a via4 under each top plate contact (via4
  over the MIM contact cuts fails Magic's DRC, and there is just room between the contact and the
  bottom plate contact of the unit below). It was DRC and LVS clean, but the node's capacitance
  to vss in the slice rose from 3.2 to 4.6 fF. The extraction does not count the MIM as a shield,
  so met5 at its 1.6 um minimum width faces the substrate over most of the column.
- Neighbouring units of one branch join their bottom plates with a met3 bridge across the gap.
  Each branch then drops through via2 to the fewest and shortest met2 tracks that reach every
  bridged group. A branch with two tracks joins them on a met1 bus in the row gap under the lower
  track's top unit.
- The dummy rows are joined on met4 to the dummy columns, whose met2 tracks tie every dummy to the
  guard ring. No vss track runs beside a bottom plate track.
- The met2 tracks and the met1 bus hold about 6.8 fF of the 15.7 fF from the bottom plates of a
  slice to vss, the plates 6.6 fF and the switch drains' wiring 2.3 fF. A track costs about
  0.1 fF/um, because the extraction sees no metal3 over it under a MIM. Crossing the bottom dummy
  row under its plates costs about 0.3 fF a track. We tried jogging the switch tracks into the
  column gaps of that row instead, and every branch rose by 0.1 to 0.3 fF, because the tracks
  then pass between two dummy plates and grow by 6.3 um in all.
- Each branch has one switch as wide as its weight in sized fingers, drawn as the number of fingers
  that trim.switch.fingers of the sizes gives it (1 or 2). A two-finger switch has its drain strip
  between the two gates and its sources outside, so its drain junction is about half that of one
  finger of the same width. With fingers of 1, 2, 2 and 2 the switches are 0.72, 2 x 0.72,
  2 x 1.44 and 2 x 2.88 um at 0.72 um sized fingers. The layout refuses sizes without the field.
  With one device a unit a slice held 240 transistors, and one run of the extracted ring took
  several times as long as one of the schematic. LVS merges the schematic's m fingers and compares
  their total width.
- At L 0.15 um the generator puts the poly contacts of two fingers on opposite sides, the left one
  below and the right one above. A poly bar over the drain end joins the left gate to the right
  contact, and the trim line comes in at the left contact.
- The switches share their top edge inside a p+ guard ring as wide as the slice, which is also
  the cell's substrate tap, so every drain sits as close to the array as the widest finger's. The
  narrowest finger sets the drain and source buses and must be at least 0.72 um wide, with one
  finger or two. Each switch stands with its drain right under one track of its branch, so
  that track runs straight down to the drain with no riser or bus of its own.

ring_vco is 179.3 by 134.1 um. Stages 0 to 3 run left to right in the top row and stages 4 to 7
are turned by 180 degrees and run back below, so that stage 3 drives stage 4 and stage 7 drives
stage 0 straight across the fold. The ring wiring stays on li1, met1 and met2, and the trim stubs
use met3 and met4. The layout build fails when a guard ring is missing or open, also round any of
the 16 slices, or when two links differ by more than 0.05 um once the crossing's 0.7 um jog is
taken off.

Each stage has its two slices side by side on its far side from the fold, with their node ports
facing the stage across a 1.0 um corridor. The slice of nk stands over the stage and the slice of
pk is turned over left to right and stands beside it, over the gap and the next stage. Eight
slices a row at the array pitch set the column pitch to 36.0 um, so every link is a 6.6 um wire.

- Both stubs leave the stage output on 2.1 um of met3 and rise on met4 at the stage edge, n
  on the inner side and p on the outer side, then turn away from each other under the slices. The
  p slice stands 1.4 um further out than the n slice, which makes up for outp sitting 1.4 um
  further from the fold. Every node carries the same 22.6 um stub, and the build fails when the p
  and n stubs differ by more than 0.05 um on any layer.
- A vss shield on met4 runs up between the two stubs of a node as far as their turns, so that p
  and n never run side by side. We tried it on met3. The node floor fell by 0.2 fF, but the p to
  n coupling grew by 0.4 fF, which costs twice that.
- trim0 to trim3 run on met3 lines along the slices' far edge and join on met2 spines at the
  right. Each slice ring is strapped on met1 to the outer ring, and the shield ties join the stage
  rings across the gaps and to the outer ring at the row ends.

The extracted ring_vco of commit df7b13d puts a floor of 14.6 to 15.0 fF on every node, against
18.3 to 18.9 fF before the pair's drains were shared and the stage's metal cut back, about 23.6 fF
with the slices in two tiers and 7.5 fF before the slices. Another 11.8 fF lies
between each node and its own bottom plates, in parallel with the units. Nodes 3 and 7, at the ends
of the rows, carry up to 0.5 fF more (15.0 fF on p7). The link of node 3 runs 0.7 um from its
partner across the fold, against 1.4 um along the rows, and p3 and n3 couple 0.25 fF more to each
other. Magic's extraction rules give the MIM layer no parasitics and do not count it as a shield,
so the met4 over each top plate appears to face the substrate. The figure ring_vco.wiring_fF also
holds every slice's bottom plates, switches and trim lines and is no node floor. The node
capacitance must be read net by net from the extracted netlist.

Measured
--------

The ring and ring_mc benches hold the extracted ring_vco, lo_bias and phase_sel as lo_core joins
them, with phase_sel at code 0 and cload on its outputs. ``signoff run signoff/lo_core.toml`` on the
tree of df7b13d read, over the 20 points of the trim rows (step sigma over the 40 samples at tt):

.. list-table::
   :header-rows: 1

   * - figure
     - least
     - greatest
     - worst at
   * - fmax_mhz
     - 750.8
     - 1145.1
     - ss_hi, 125 C, 1.62 V
   * - fmin_mhz
     - 241.1
     - 461.6
     - ff_lo, -40 C, 1.98 V
   * - span_mhz
     - 509.7
     - 683.5
     - ss_hi, 125 C, 1.62 V
   * - step_err_deg
     - 0.528
     - 0.609
     - ff_hi, -40 C, 1.98 V
   * - step sigma, deg
     - 0.184
     -
     - tt
   * - amp_mv
     - 352.9
     - 396.0
     - ss_lo, 125 C, 1.62 V

The step error comes from phase_sel's unequal inputs (Trim bank and ring model, Results). The ring
benches solve the operating point at full supply from nodesets on the balanced ring and kick p0 at
0.2 ns (Timing of the first extracted runs, section Ring benches from the balanced operating point).
The nodesets keep Newton off a second, unphysical root of the behavioural body of res_xhigh_po, on
which a ring node once settled at 98 V.

Planted fault: a load at half length
------------------------------------

The half_length_load fault (tests/faults/half_length_load.patch) draws the outp load of stage 0,
the stage that stage 7 drives across the crossed link, at half the sized length (0.84 um against
1.68 um), in a second stage cell of the same footprint. signoff applies the patch to a copy of the
project, rebuilds its layout and runs the step_err row on the extracted faulty ring. signoff's lvs
flags the length as well. The first-cut ring, with every stage's outp load at half length, latched
at a DC point, and a ring that stops on one short load would have too little gain margin against
offset. The trimmed ring kept oscillating at all 20 points of the row, so its margin holds against
this offset.

In ``signoff run signoff/lo_core.toml`` on the tree of df7b13d the faulty ring read 2.34 to 2.52
degrees of step error against 0.53 to 0.61 on the clean one, past the 1.5 degree limit at every
point, and the faults check counts it caught. Its smallest output amplitude is 326 mV (ss_lo,
125 C, 1.62 V), where the clean ring swings 353 mV. The shorter load halves the time constant and
the swing of outp in stage 0, so stage 0's own step (from -d7 to d0) shrinks, and the smaller,
offset output of stage 0 drives stage 1 less hard, whose step grows.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - points
     - step_err_deg, faulty
     - step_err_deg, clean
   * - tt, four extremes
     - 2.40 to 2.48
     - 0.552 to 0.599
   * - ss_hi, four extremes
     - 2.46 to 2.51
     - 0.550 to 0.597
   * - ss_lo, four extremes
     - 2.44 to 2.52
     - 0.528 to 0.588
   * - ff_lo, four extremes
     - 2.34 to 2.44
     - 0.550 to 0.600
   * - ff_hi, four extremes
     - 2.36 to 2.44
     - 0.566 to 0.609
