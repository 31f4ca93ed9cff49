phase_sel layout
================

phase_sel is drawn by layout/selector.py from the selector block of the sizes. The tails, switches,
dummy fingers, loads and logic are Magic's sky130 device generators, one instance a finger, as
generators/devices.py writes the schematic. The fingers of each stage 1 pair and of the two sign
pairs share one diffusion, which the layout draws itself, so that a summing node has few drain
contacts and short tracks. The cell places four block cells of its own: sel_group and
sel_group_turned hold one ring phase's three stage 1 pairs each, sel_sign one channel's stage 2 with
its loads, and sel_logic the NOR gates, the two inverters and the mirror input.

The eight groups stack in the middle over the phase bus, in pairs of rows. The lower group of each
pair stands upside down, so the two groups of a pair face each other with their summing tracks across
the ring strip they share. Rows 0, 1, 4 and 5 hold sel_group and rows 2, 3, 6 and 7 sel_group_turned.
The I channel's sel_sign stands on the left, level with the summing trees' roots, and the Q channel's,
mirrored, on the right. A band of select and supply rows runs above them, with sel_logic over it, and
one p+ ring surrounds the cell. The Q channel's pairs, trees, stems and sign block are mirror images of
the I channel's about the dummy switch's axis.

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

Each group row holds, left to right, the I tail and switch, the I pair, half the dummy tail, the
dummy pair with its switch at the centre, the other half of the dummy tail, and the Q pair, switch
and tail. The I and Q pairs each stand on one diffusion between two dummy fingers tied to the ring,
and the dummy pair in two halves either side of its switch.

- The left half of a pair's diffusion walks once round its drain and source nets, each finger joining
  its own two, and the right half is the mirror image, so every device is common-centroid. With equal
  pair and neutraliser fingers sel_group runs A NB NA B B NA NB A over common, outn, vdd, outp, common,
  outp, vdd, outn and common. The outp drains stand inside the outn drains.
- sel_group_turned swaps A with NA and B with NB. The gates stand where they were, and the outn drains
  stand inside the outp drains, so over the array each summing node has four rows of inner drains and
  four of outer ones.
- The gates are 0.69 um apart, which leaves room for a source's metal1 to pass between two gate vias.
  The p gates' contacts sit on the p track and the n gates' metal1 runs on to the n track 1 um higher.
  The sources leave upwards to the common and vdd tracks, past the gates.
- The drains leave downwards. The inner drains land on a track 0.25 um below the diffusion and the
  outer drains on vias 0.42 um lower still, with no track of their own in the group. The dummy pair's
  drains leave upwards to vdd like its sources.
- The tails and switches stand on their own edge over the tail track. The I and Q switches take their
  selects out sideways on their gate contacts' level, the dummy switch up over the tail bias and vdd.
- A group needs a neutraliser of the pair's finger width and length, since the two share a
  diffusion, and a turned group as many neutraliser fingers as pair fingers. With fewer, every row is
  a plain group.

Every row has the same gates, tracks and bus drop, mirrored in the lower row of a pair, so every ring
line meets the same wiring and the same devices.

Phase bus and trees
-------------------

The phase bus is 18 met4 lines over the dummy pairs, p0 to p7 then n0 to n7 with a vss dummy line
at each end. Every line runs from the bottom edge to the top row and drops to its own row's p or n
track, so every line has the same length.

In each pair of rows, the summing node whose drains stand inside joins its two inner tracks with a
met4 link across the ring strip. The node whose drains stand outside has one met2 track on the ring
strip itself, with a met2 link up or down to each of its outer drain vias. Both nodes meet their
trees at the centre of the ring strip, the pair's node. The I bank's trees then join pairs 0 and 1
and pairs 2 and 3 on met4, and those two at the root between rows 3 and 4, so every pair of rows has
the same path to the root. Each level stands a line further out than the one below, the n tree
towards the sign block and the p tree away from it.

From each root a stem runs to the sign block, the p stem turning up and the n stem down. The p stem
passes under the n tree on met3 and turns a line further out, and the shorter stem turns out further,
so both stems are equally long. The Q trees are the mirror images.

Sign blocks, band and logic
---------------------------

A sign block stands the two sign pairs on one diffusion between two dummies, pair a's and pair b's
fingers interleaved as Aa Bb Ab Ba Ba Ab Bb Aa, each device common-centroid, with the gates facing the
loads. The inp gates have their contacts on the inp track and the inn gates' poly runs on to the inn
track 1 um lower, so no gate contact stands beside or under the other node's. A vss shield runs
between the two tracks from the pairs to the ring. The pairs stand at the array's edge of the block
and the two switches further in, with their keep and sign tracks out to the left, where the keep and
sign lines rise to the band. The output, common and tail tracks run above the pairs, and the tails fill
rows over the whole block.

The stage 1 and stage 2 loads stand below in a p+ ring of their own, each pair of loads between
dummies shorted to the ring, their signal pads facing the pair row, the stage 1 loads under the pairs.

The I selects and half the dummy selects come down on met3 over the I tails to their rows, the
others over the Q tails. In the band above the array each select row carries sel_i on the left and
sel_q on the right to its NOR, and each dummy select row carries a NOR output back to its line. The
logic's pfets stand in one nwell inside an n+ ring, its nfets and the mirror in a p+ ring.

Guard rings
-----------

The layout build checks each block cell and the whole cell (layout/guard.py). The outer p+ ring
holds every nfet and the logic's n+ ring every pfet. Each group row and each sel_sign hold their own
gates in a p+ ring, and sel_logic its nfets in a p+ ring and its pfets in the n+ ring, none of them
any other gate, 14 rings in all. tests/faults holds a planted patch that draws the phase groups
without their p+ ring, and tests/test_layout.py builds a copy with it and expects the check to fail.

Figures
-------

``make layouts`` and ``signoff run signoff/lo_core.toml --only drc,lvs,pex,lef`` at commit aad28fa,
with the selector sizes of ``make sizes``, passed drc, lvs, pex and lef for every cell. phase_sel
measured 119.84 um by 72.095 um, with an area_um2 of 8690.9 and a wiring_fF of 1078.1, and netgen
matched the 246 devices of the schematic and its 41 ports. Each summing tree has 51.02 um of met4,
the path from every pair of rows' node to its root is 17.465 um, and each stem 23.785 um. Every phase
bus line is 45.95 um of met4 and its row's track 36.26 um of met2.

The extracted netlist of that run gives these wire capacitances, summed over each net's coupling and
ground capacitors. The partner of a summing node is the other node of its channel, and that of a ring
line the line of the other polarity of its phase.

.. list-table:: Extracted wire capacitance, fF
   :header-rows: 1

   * - net
     - whole net
     - to vss
     - to its partner
     - to vdd
   * - si_p, sq_p
     - 16.57, 16.45
     - 7.81, 7.92
     - 3.26
     - 1.10
   * - si_n, sq_n
     - 15.98, 15.87
     - 8.05, 8.12
     - 3.26
     - 1.04
   * - lo_ip, lo_qp
     - 4.89
     - 1.52
     - 1.03
     - 0.17
   * - lo_in, lo_qn
     - 5.39
     - 2.23
     - 1.03
     - 0.09
   * - p0 to p7
     - 18.47 to 18.62
     - 2.99 to 7.63
     - 2.79 to 2.81
     -
   * - n0 to n7
     - 20.26 to 20.45
     - 2.64 to 7.26
     - 2.79 to 2.81
     -

In differential operation a summing node's coupling to its partner counts twice, so si_p behaves like
19.83 fF of wire and si_n like 19.24 fF. A ring line couples 4.5 fF to each neighbour on the bus, and
p0 and n7 couple to the dummy lines beside them, which their larger capacitance to vss shows.

Open points
-----------

- An odd finger count a side (one or three) leaves one finger of each device at the centre of the
  pattern, where it shares no centroid with its twin.
- The summing nodes still carry 16 to 17 fF of wire each. Their stems cross the I and Q tails,
  switches and select lines on the way to the sign blocks, and every summing node meets 16 drain
  contacts and a tree over eight rows.
