Reference-to-current bias
=========================

lo_bias turns the chip's 1.2 V reference into the bias currents of the ring and the selector. An
nfet-input OTA holds the top of a res_xhigh_po reference resistor (rtop) at vref through a pfet pass
device from vdd. pfet copies of the pass device, on the same gate, feed the nfet mirror inputs of
the ring (ibias_ring) and of the selector (ibias_sel). Each tail current is then vref / Rref times a
mirror ratio, and each swing is vref times Rload / Rref times that ratio, so the swing does not move
with the resistor corner. The ring's frequency still follows R C, and the trim covers it.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - vref
     - in
     - 1.2 V reference from the chip's bandgap, within 2 percent; it drives only the OTA's gate
   * - ibias_ring
     - out
     - current into the ring's tail mirror input, one tail finger's share of a stage
   * - ibias_sel
     - out
     - current into the selector's tail mirror input, equal to the reference current
   * - vdd
     - supply
     - 1.62 to 1.98 V
   * - vss
     - supply
     - ground

Circuit
-------

.. list-table::
   :header-rows: 1

   * - device
     - kind
     - role
   * - pass device
     - pfet_01v8_lvt, 2 fingers
     - from vdd into rtop, gate on the OTA's output
   * - ring copy, selector copy
     - pfet_01v8_lvt, 4 and 2 fingers of the pass device's width
     - on the pass device's gate, into ibias_ring and ibias_sel
   * - Rref
     - res_xhigh_po_1p41, four equal segments in series
     - from rtop to vss, vref / Rref is the reference current
   * - OTA pair
     - nfet_01v8, 2 fingers a side
     - rtop on the diode side of the load, vref on the output side
   * - OTA load
     - pfet_01v8_lvt mirror, 2 fingers a side
     - at the pass device's current density, so the output sits where the pass gate needs it
   * - OTA tail and its diode
     - nfet_01v8, one finger each
     - about 10 uA at tt, from a res_xhigh_po_0p35 off vdd
   * - compensation
     - cap_mim_m3_1 units of 10 um and a res_xhigh_po_0p35
     - Miller capacitor from the pass gate to rtop, with the resistor in series

Every transistor has L of 1 um. The pfets are the low-threshold flavour because a pfet_01v8 needs
1.3 to 1.4 V of VSG at ss and -40 C for this current. Its gate would then sit 0.2 to 0.3 V above vss
at 1.62 V, below what the output of an nfet-input OTA can reach, and the OTA's own pfet mirror would
leave its input pair without drain voltage. pfet_01v8_lvt needs about 0.9 V there.

The OTA's tail runs from a resistor off vdd, not from a copy of the reference, so the loop has no
state without current and needs no start-up circuit. Its current moves from about 7 to 14 uA over
the corners and supplies, which moves the loop's unity-gain frequency but not the reference.

The Miller capacitor splits the poles of the OTA's output and rtop. Its series resistor, a little
above 1 / gm of the pass device, moves the zero of the capacitor's feedforward current into the left
half plane, where it adds phase near the unity-gain frequency instead of taking it.

Sizing
------

``abelo size`` sizes lo_bias with the ring (abelo/bias.py). The ring's copy gives one tail finger's
current of a ring stage into the ring's mirror input at tt, and the reference is half of it. The
pass device runs at gm/ID 8 at tt, and its width sets the copies' and the OTA loads'. Rref is set so
that the ring's copy gives its current at tt with the copy's own drain voltage. The copies run a
few percent above their finger ratio, because their drains sit at the mirror inputs' VGS while
rtop sits at vref, and the model takes that from the gm/ID tables of pfet_01v8_lvt at each point.
The ring model takes the ring's tail current at each point of its rows from the same model, so the
ring is sized on the bias that feeds it.

The model gives the currents at every point of the ring's rows and checks the headroom of the whole
stack at every point with vref at both ends of its tolerance. Each device must have at least
V* = 2 / (gm/ID) across it:

- the pass device, vdd less vref
- each copy, vdd less its mirror input's VGS
- the OTA tail, vref less the pair's VGS
- each OTA input, its drain (the pass gate or the load's diode) less the tail node
- the OTA load on the output, the pass device's VSG

A request that misses one is refused with the device and the point, for example ``abelo size --freq
500e6 --vref 1.3``: the pass device then has 0.294 V across it at ff_lo, 125 C and 1.62 V with
vref at 1.326 V, and needs 0.371 V.
