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

The model's currents held against the extracted lo_bias on the bias bench at tt, 27 C and 1.8 V
(``signoff sim signoff/lo_core.toml bias --corner tt --at temp=27 --at vdd=1.8`` at commit d8d560c):
ibias_ring 49.9 uA predicted and 50.02 uA simulated, and 119.3 uA against 119.07 uA from vdd with
both copies. Over the 20 points of the bias rows the bench reads ibias_ring from 43.40 uA (ss_hi,
125 C, 1.98 V) to 59.34 uA (ff_lo, -40 C, 1.62 V), and the model 43.1 to 60.1 uA.

Loop and start-up
-----------------

The bias bench (bench "bias", ``python -m abelo.bias_bench``) holds lo_bias with the ring's mirror
input and the gates of its 48 tail fingers on ibias_ring, and a mirror input of the same size on
ibias_sel. It opens the loop at the gate of the OTA input on rtop with a 0 V source that carries
AC 1, and reads the loop gain as -v(rtop) over the gate's voltage. The unity-gain frequency is where
the gain last falls through 1, and the phase margin is 180 degrees plus the phase there. The
start-up run ramps vref from 0 to 1.2 V in 100 ns and reads the time after which ibias_ring stays
within 1 percent of its final value. A bias whose rtop does not end within 1 percent of vref reads
the run's length, 3 us, so a bias that never starts fails the row as a measured figure.

We hold the loop to a phase margin of 60 degrees and the start-up to 1 us at every corner and at
each pairing of the supply and temperature extremes. Both are rows of the project
(signoff/lo_core.toml), not of the specification.

Extracted lo_bias, ``signoff run signoff/lo_core.toml`` at commit d8d560c:

.. list-table::
   :header-rows: 1

   * - corner
     - temp (C)
     - vdd (V)
     - phase margin (deg)
     - unity gain (MHz)
     - start-up (us)
     - ibias_ring (uA)
   * - tt
     - -40 / 125
     - 1.62
     - 91.3 / 84.8
     - 7.83 / 5.60
     - 0.439 / 0.403
     - 50.59 / 50.45
   * - tt
     - -40 / 125
     - 1.98
     - 92.2 / 84.3
     - 10.15 / 7.08
     - 0.346 / 0.328
     - 50.18 / 49.77
   * - ss_hi
     - -40 / 125
     - 1.62
     - 94.0 / 87.1
     - 6.22 / 4.51
     - 0.551 / 0.518
     - 44.11 / 43.91
   * - ss_hi
     - -40 / 125
     - 1.98
     - 95.7 / 86.9
     - 8.13 / 5.73
     - 0.429 / 0.417
     - 43.79 / 43.40
   * - ss_lo
     - -40 / 125
     - 1.62
     - 89.7 / 83.7
     - 9.50 / 6.74
     - 0.362 / 0.346
     - 59.10 / 58.98
   * - ss_lo
     - -40 / 125
     - 1.98
     - 90.2 / 82.8
     - 12.31 / 8.56
     - 0.288 / 0.284
     - 58.65 / 58.19
   * - ff_lo
     - -40 / 125
     - 1.62
     - 87.8 / 82.3
     - 9.98 / 6.98
     - 0.346 / 0.310
     - 59.34 / 59.32
   * - ff_lo
     - -40 / 125
     - 1.98
     - 87.9 / 81.3
     - 12.84 / 8.80
     - 0.277 / 0.257
     - 58.79 / 58.35
   * - ff_hi
     - -40 / 125
     - 1.62
     - 92.5 / 85.8
     - 6.52 / 4.67
     - 0.525 / 0.463
     - 44.26 / 44.10
   * - ff_hi
     - -40 / 125
     - 1.98
     - 93.7 / 85.5
     - 8.46 / 5.87
     - 0.412 / 0.375
     - 43.88 / 43.51

The least margin is 81.3 degrees at ff_lo, 125 C and 1.98 V, where the OTA's tail current is
highest, and the longest start-up is 0.551 us at ss_hi, -40 C and 1.62 V, where it is lowest. At tt,
27 C and 1.8 V the same bench reads 87.9 degrees, 7.64 MHz and 0.384 us (the run above). The model
puts the unity gain near 9.7 MHz at tt from the pair's gm over the Miller capacitor.

The reading of the loop is held twice. ``tests/test_bias_bench.py`` reads a two-pole loop gain of
known margin within 0.5 degree and 2 percent of its unity-gain frequency. ``make loopcheck`` opens
the loop at tt on the schematic fully instead, with a 1 GH inductor from rtop to the gate and a 1 F
capacitor from the gate to the source, and read 88.375 degrees and 8.053 MHz against 88.379 degrees
and 8.025 MHz by voltage injection (commit b5196af). ``make biaslengths`` reruns the start-up at
every point at twice the run's length and at half its largest step, and moved start_us by 0.01 ns
at most (commit b5196af, schematic).

The ring on lo_bias
-------------------

The ring and ring_mc benches feed ring_vco from lo_bias's ibias_ring and phase_sel from its
ibias_sel, with a 1.2 V vref. Every ring row holds on the extracted cells (``signoff run`` on the tree
of df7b13d): fmax at least 750.8 MHz and the span at least 509.7 MHz at ss_hi, 125 C and 1.62 V,
fmin at most 461.6 MHz at ff_lo, -40 C and 1.98 V, step_err at most 0.609 degrees, and a step sigma
of 0.184 degrees over 40 samples.

amp_mv of the ring bench over its 20 points:

.. list-table::
   :header-rows: 1

   * - bias
     - run
     - least (mV)
     - greatest (mV)
     - spread across the five corners at one temperature and supply (mV)
   * - res_xhigh_po from 3.3 V
     - CI run of commit e6eb0c7
     - 349.9 (ss_lo, 125 C, 1.62 V)
     - 400.2 (ff_hi, -40 C, 1.98 V)
     - 16.2 to 32.8
   * - lo_bias
     - commit d8d560c
     - 358.5 (ss_lo, 125 C, 1.62 V)
     - 396.9 (ff_hi, -40 C, 1.98 V)
     - 8.5 to 20.7
   * - lo_bias, with phase_sel on the ring
     - tree of df7b13d
     - 352.9 (ss_lo, 125 C, 1.62 V)
     - 396.0 (ff_hi, -40 C, 1.98 V)
     - 8.7 to 23.9

The first two rows hold the same ring. The resistor ratio takes out most of the spread across
corners at one temperature and supply. What is left follows temperature, 14 to 27 mV lower at 125 C
than at -40 C at one corner and supply in the last run, and the supply, 4 to 9 mV higher at 1.98 V
than at 1.62 V. No bench has separated their causes yet. The kit's model of res_xhigh_po has no
temperature coefficient, so the drop with temperature does not come from the resistors.

Layout
------

lo_bias is drawn 39.4 um by 44.7 um (1759.5 um2) and is clean in DRC, LVS and extraction in every
``signoff run`` since commit c2a8767. Its placement is described in lo_bias layout.
