lo_bias layout
==============

lo_bias is drawn by layout/bias.py from the bias block of the sizes, with Magic's sky130 device
generators and one generator instance a finger, as generators/devices.py writes the schematic. The
nfets sit in a p+ guard ring at the bottom left and the pfets in one nwell inside an n+ guard ring
above them. The resistors stand in a second p+ ring on the right, joined to the first along the
bottom edge, and the Miller capacitor takes the top of the cell.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - place
   * - vref
     - met2
     - left edge, on the gate bar of the OTA input on vref
   * - ibias_ring
     - met2
     - left edge, on the drain track of the ring's copy
   * - ibias_sel
     - met2
     - left edge, on the drain track of the selector's copy
   * - vdd
     - met1
     - left side of the n+ ring
   * - vss
     - met1
     - left side of the p+ ring round the nfets

The inner nets rtop, gate, mirror, tail, nbias, zero and rref1 to rref3 carry labels too, so the
extracted netlist keeps the schematic's names.

Placement
---------

Every row of transistors has the same finger pitch of 1.9 um, so the three rows share columns and
the wires between them run straight up on met3.

- The pass device (A) and the copies for the ring (B) and the selector (C) form one row of
  B A B C C B A B with a dummy finger at each end. The row is the mirror of its left half, so each
  device has its centroid at the row's centre. The device with most fingers takes every other place
  of the half from the outer end.
- The OTA loads stand below it as A B B A between dummies, A on the rtop side (diode on mirror) and
  B on the output (gate).
- In the nfet ring the OTA pair stands as A B B A between dummies, A with its gate on rtop and B on
  vref, then a dummy, the tail, its diode and a last dummy.
- Each half of a mirrored group has its drains facing the centre, so every matched device has as
  many fingers with the current flowing left as right.
- Dummies have met1 over the whole finger, which ties gate, source and drain together: nfet dummies
  to vss and pfet dummies to vdd. LVS drops them as shorted devices.
- rref's four segments stand side by side in series, rtop on the top of the first one and vss on the
  top of the last, with a dummy resistor at each end whose ends are shorted along its body to the
  ring. The tail resistor stands between them and the nwell, its top end on vdd and its bottom end
  on nbias. The compensation resistor stands above the middle of rref, below the capacitor.
- The capacitor is as many columns of 10 um units as the width below holds (two rows of three).
  Bottom plates are joined on met3, and a met3 tab takes them down to the compensation resistor.
  Top plates are joined on met4 and come down to one met4 strap below the array, which meets the
  rtop riser from the OTA and a met4 riser from rref's first segment. The strap's via keeps its met3
  1.5 um off the nearest capm.

Guard rings
-----------

The layout build checks every cell's GDS (layout/guard.py). A gate wholly inside an nwell is a
pfet's and must sit inside a closed n+ tap ring, and every other gate must sit inside a closed p+
tap ring. One ring of each kind must hold all of a cell's gates of that kind, and each child
placed in ring_vco must have rings of its own that hold no other gate. The build fails on a missing
or open ring. tests/faults holds two planted patches for lo_bias, one without the n+ ring round the
pfets and one without the p+ ring round the OTA's nfets, and tests/test_layout.py builds a copy
with each and expects the check to fail.

Figures
-------

``signoff run signoff/lo_core.toml --only drc,lvs,pex,lef`` at commit 8492396 passed drc, lvs, pex
and lef for every cell. It gave lo_bias 39.385 um by 44.675 um, an area_um2 of 1759.5 and a
wiring_fF of 186.4. LVS matched 16 devices and 5 ports. Magic draws the cell in about 0.5 s.
