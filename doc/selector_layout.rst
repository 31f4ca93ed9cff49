phase_sel layout
================

phase_sel is drawn by layout/selector.py from the selector block of the sizes, with Magic's sky130
device generators and one generator instance a finger, as generators/devices.py writes the
schematic. It places three block cells of its own: sel_group holds one ring phase's three stage 1
pairs, sel_sign one channel's stage 2 with its loads, and sel_logic the NOR gates, the two inverters
and the mirror input. The eight sel_group rows stack in the middle over the phase bus, the I
channel's sel_sign stands on their left and the Q channel's, mirrored, on their right. A band of
select and supply rows runs above them, with sel_logic over it, and one p+ ring surrounds the cell.
The Q channel's pairs, trees, stems and sign block are mirror images of the I channel's about the
dummy switch's axis.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - place
   * - p0 to p7, n0 to n7
     - met4
     - bottom edge, the ends of the phase bus, left to right in this order
   * - sel_i0 to sel_i7, sign_i
     - met4
     - left end of their band rows
   * - sel_q0 to sel_q7, sign_q
     - met4
     - right end of their band rows
   * - ibias, vdd
     - met4
     - middle of their band rows
   * - lo_ip, lo_in
     - met2
     - left of the I channel's sign block, on its output tracks
   * - lo_qp, lo_qn
     - met2
     - right of the Q channel's sign block
   * - vss
     - met1
     - left side of the outer ring

Phase groups
------------

Each sel_group row holds, left to right, the I tail and switch, the I pair, half the dummy tail,
the dummy pair with its switch at the centre, the other half of the dummy tail, and the Q pair,
switch and tail. Every phase has the same cell, so every ring line meets the same wiring and the
same devices.

- A pair's A and B fingers and its neutralisers NA and NB stand common-centroid between two dummy
  fingers, the right half of the pattern the mirror of the left. With as many neutraliser fingers
  as pair fingers each half runs A NB B NA from its end, so the outn drains stand outside the outp
  drains and no outn contact passes under the outp track. Each half's drains face the centre.
  Dummies have met1 over the whole finger and are tied to the ring.
- The drains go down to the output tracks, outp first and outn 1 um lower. The sources leave
  upwards past the gate contacts to the common and vdd tracks, so no source runs beside an output
  track. Where one contact of a finger leaves up and the other down, met1 covers only that end of
  each contact.
- The p gates meet on a met2 track level with the highest gate contact of the pairs and switches,
  and the n gates 1 um higher. The common sources and the tail bias run 1 um above the n track,
  with vdd and the dummy select over them. The I and Q switches take their selects out sideways on
  the p track's level, the dummy switch over the tail bias.
- Rows share their ring strips, and only the row above puts contacts on a shared strip, because
  Magic refuses contacts that overlap between cells.

Phase bus and trees
-------------------

The phase bus is 18 met4 lines over the dummy pairs, p0 to p7 then n0 to n7 with a vss dummy line
at each end. Every line runs from the bottom edge to the top row and drops to its own row's p or n
track, so every line has the same length.

The I bank's outputs meet over the I pairs in balanced binary trees on met4, one for si_p and one
for si_n, whose levels join rows 0 and 1, 2 and 3 and so on, then the pairs of those, then the two
halves. Every pair has the same path to the root. The si_p tree starts at the first outp drain and
the si_n tree at the last outn drain, so the two stand apart. From each root a stem runs to the
sign block, the si_p one turning up and the si_n one down, and the shorter one turns out further,
so both stems are equally long. The Q trees are the mirror images.

Sign blocks, band and logic
---------------------------

A sign block has the two sign pairs between their switches in one row whose gates face down, each
pair common-centroid between dummies, and the tails in rows above. The stage 1 and stage 2 loads
stand below in a p+ ring of their own, each pair of loads between dummies shorted to the ring.
Their signal pads face the pair row, the stage 1 loads on the side of the stems.

The I selects and half the dummy selects come down on met3 over the I tails to their rows, the
others over the Q tails. In the band above the array each select row carries sel_i on the left and
sel_q on the right to its NOR, and each dummy select row carries a NOR output back to its line. The
logic's pfets stand in one nwell inside an n+ ring, its nfets and the mirror in a p+ ring.

Guard rings
-----------

The layout build checks each block cell and the whole cell (layout/guard.py). The outer p+ ring
holds every nfet and the logic's n+ ring every pfet. Each sel_group row and each sel_sign hold
their own gates in a p+ ring, and sel_logic its nfets in a p+ ring and its pfets in the n+ ring,
none of them any other gate, 14 rings in all. tests/faults holds a planted
patch that draws the phase groups without their p+ ring, and tests/test_layout.py builds a copy
with it and expects the check to fail.

Figures
-------

``make layouts`` and ``signoff run signoff/lo_core.toml --only drc,lvs,pex,lef`` at commit 07bca6f,
with the provisional selector sizes, passed drc, lvs, pex and lef for every cell. phase_sel measured
132.85 um by 82.815 um, with an area_um2 of 11059 and a wiring_fF of 1454.5, and netgen matched the
205 devices of the schematic and its 41 ports. Each summing tree has 84.18 um of met4, every pair's
path from its output track to the root is 24.73 um, and each stem 27.425 um. Every phase bus line is
55.65 um of met4 and its row's track 44.92 um of met2.

The extracted netlist of that run gives these wire capacitances, summed over each net's coupling and
ground capacitors.

.. list-table:: Extracted wire capacitance, fF
   :header-rows: 1

   * - net
     - whole net
     - to vss
     - to the net of the other polarity
   * - si_p, sq_p
     - 22.1, 21.9
     - 8.1, 8.2
     - 5.3
   * - si_n, sq_n
     - 31.0, 30.8
     - 13.3, 13.4
     - 5.3
   * - p0 to p7
     - 22.3 to 22.7
     - 3.2 to 3.3, p0 8.9
     - 2.8
   * - n0 to n7
     - 24.7 to 25.2
     - 2.8 to 2.9, n7 8.4
     - 2.8

A ring line couples 5.5 fF to each neighbour on the bus, and p0 and n7 couple to the dummy lines
beside them, which their extra capacitance to vss shows.

Open points
-----------

- An odd finger count a side (one or three) leaves one finger of each device at the centre of the
  pattern, where it shares no centroid with its twin.
- Tree and stem make 111.6 um of met4 a summing node, more wire than the few fF that the plan aims
  at. A row of the sign pairs and stage 1 loads between rows 3 and 4, at the roots, would save the
  stems.
- si_n carries 8.9 fF more than si_p. The outn track of a pair spans all its fingers, while the
  outp track spans only the middle ones.
