Phase selector
==============

phase_sel picks the I and Q phases of the LO from the ring's sixteen. Its first stage has three
banks of eight tail-switched nfet pairs on the phase bus, one pair of each bank on every ring stage's
outputs p_k and n_k. The I bank's pairs share one pair of loads (the summing nodes si_p and si_n),
the Q bank's another (sq_p, sq_n), and the dummy bank's drains sit on vdd. The dummy pair of stage k
conducts when neither sel_i[k] nor sel_q[k] is high, so every ring node always sees exactly one
conducting pair among its three, whatever the code and with every select low. The second stage sets
the sign of each channel: two pairs on the summing nodes, the second with its drains crossed, of
which sign_i (sign_q) turns on the crossed one. Both stages switch fully, so the output amplitude is
set by the stage 2 tail current times its load, which lo_bias holds as vref times a resistor ratio.
The resistor corner drops out of that ratio, but temperature and supply do not. On the extracted
cells joined directly (Amplitude of the joined cells), at the trim code nearest 500 MHz, tt reads
385.0 mV at 125 C and 1.62 V against 440.0 mV at -40 C and 1.98 V, while ff_lo and ff_hi, whose
resistors lie at opposite corners, read 439.3 and 442.1 mV at -40 C and 1.98 V. The amplitude also
falls as the trim code raises the frequency, by 0.16 to 0.24 mV a MHz at tt, ss_hi, ss_lo and ff_hi
and by under 0.01 mV a MHz at ff_lo, so one trim step moves it by up to 0.2 dB. These runs do not
separate the causes.

Every stage 1 pair couples its ring node into its bank's load through Cgd whether its tail is on or
off, and the eight ring phasors do not cancel. Each pair therefore carries two neutralisers, nfets
of the pair's own size whose gate is on one input and whose drain is on the opposite output, with
the source on vdd so that they stay off. They track the idle pair's Cgd over the corners.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - p0 to p7, n0 to n7
     - in
     - the ring's sixteen phases, p_k lagging p0 by k x 22.5 degrees and n_k 180 degrees from p_k
   * - sel_i0 to sel_i7
     - in
     - one-hot, the I bank's pair
   * - sel_q0 to sel_q7
     - in
     - one-hot, the Q bank's pair, never the same index as sel_i
   * - sign_i, sign_q
     - in
     - high inverts the channel
   * - ibias
     - in
     - the selector's mirror input, fed by lo_bias's ibias_sel
   * - lo_ip, lo_in, lo_qp, lo_qn
     - out
     - the I and Q outputs to the mixer, each loaded by cload (20 fF)
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V, ground

Codes
-----

Code c selects I pair c mod 8 with sign_i high from code 8, so I lags code 0 by c x 22.5 degrees. Q
leads I by 90 degrees: it takes the ring phase four steps earlier, index c - 4 mod 16. The I and Q
pairs of a code are four stages apart, so they never share a ring node. Select words are written
sel[7:0]; ``abelo.selector.select_word`` gives them, ``tests/test_selector.py`` (``test_code_table``)
holds this table, and the load bench drives its states from the same function.

.. list-table::
   :header-rows: 1

   * - code
     - sel_i[7:0]
     - sign_i
     - sel_q[7:0]
     - sign_q
     - I phase, lag in degrees
     - Q phase, lag in degrees
   * - 0
     - 00000001
     - 0
     - 00010000
     - 1
     - p0, 0
     - n4, 270
   * - 1
     - 00000010
     - 0
     - 00100000
     - 1
     - p1, 22.5
     - n5, 292.5
   * - 2
     - 00000100
     - 0
     - 01000000
     - 1
     - p2, 45
     - n6, 315
   * - 3
     - 00001000
     - 0
     - 10000000
     - 1
     - p3, 67.5
     - n7, 337.5
   * - 4
     - 00010000
     - 0
     - 00000001
     - 0
     - p4, 90
     - p0, 0
   * - 5
     - 00100000
     - 0
     - 00000010
     - 0
     - p5, 112.5
     - p1, 22.5
   * - 6
     - 01000000
     - 0
     - 00000100
     - 0
     - p6, 135
     - p2, 45
   * - 7
     - 10000000
     - 0
     - 00001000
     - 0
     - p7, 157.5
     - p3, 67.5
   * - 8
     - 00000001
     - 1
     - 00010000
     - 0
     - n0, 180
     - p4, 90
   * - 9
     - 00000010
     - 1
     - 00100000
     - 0
     - n1, 202.5
     - p5, 112.5
   * - 10
     - 00000100
     - 1
     - 01000000
     - 0
     - n2, 225
     - p6, 135
   * - 11
     - 00001000
     - 1
     - 10000000
     - 0
     - n3, 247.5
     - p7, 157.5
   * - 12
     - 00010000
     - 1
     - 00000001
     - 1
     - n4, 270
     - n0, 180
   * - 13
     - 00100000
     - 1
     - 00000010
     - 1
     - n5, 292.5
     - n1, 202.5
   * - 14
     - 01000000
     - 1
     - 00000100
     - 1
     - n6, 315
     - n2, 225
   * - 15
     - 10000000
     - 1
     - 00001000
     - 1
     - n7, 337.5
     - n3, 247.5

Circuit
-------

.. list-table::
   :header-rows: 1

   * - device
     - kind
     - role
   * - stage 1 pair
     - nfet_01v8, L 0.15 um, 2 x 0.42 um a side
     - one of 24 (three banks of eight), gates on p_k and n_k, drains on the bank's summing nodes
   * - neutralisers
     - nfet_01v8, the pair's own fingers, source on vdd
     - gate on one input, drain on the opposite summing node; they stay off and copy an idle pair's Cgd
   * - stage 1 switch and tail
     - nfet_01v8, switch L 0.15 um (2.19 um), tail 5 fingers of the mirror's at L 1 um
     - the switch between the pair's sources and its tail, gated by sel_i, sel_q or the dummy's NOR
   * - stage 1 loads
     - res_xhigh_po_1p41, 7.94 um long
     - si_p, si_n, sq_p, sq_n to vdd, of Rref's width so that the swing follows vref
   * - sign pairs
     - nfet_01v8, L 0.15 um, 2 x 1.27 um a side, two a channel
     - gates on the summing nodes, the second with crossed drains, each with its switch and a tail of 12 fingers
   * - stage 2 loads
     - res_xhigh_po_1p41, 3.45 um long
     - lo_ip, lo_in, lo_qp, lo_qn to vdd
   * - mirror input
     - nfet_01v8, 4 fingers of 2.47 um, L 1 um
     - diode on ibias, at gm/ID 12 so that its VDS lies nearer its tails'
   * - NOR gates, inverters
     - nfet_01v8 0.42 / 0.15 um, pfet_01v8 0.84 / 0.15 um
     - NOR(sel_i[k], sel_q[k]) drives dummy k's switch, and the inverters drive the uncrossed sign pairs

Sizing
------

``abelo size`` sizes the selector after the ring and lo_bias, from the ring model's output at each
corner (its peak and its shape over a period), lo_bias's ibias_sel at each corner and the extracted
wiring of the summing nodes and outputs (runs/phase_sel.wiring.json, recorded like the ring's).
The model follows one period of the chain in its periodic steady state. The ring's differential
voltage steers the selected pair through the pair's large-signal curve from the gm/ID tables. The
steered current drives the summing node, a first-order node of tau1 = R1 C1 whose capacitance holds
eight pair drains, eight neutralisers, the sign pairs' gates, the load's end and the wiring. The
node's voltage steers the sign pair, whose current drives the output, tau2 = R2 C2 with cload. Each
tail carries its share of ibias_sel at its own VDS against the mirror input's. amp_mv is the
output's peak. The pull of every code comes from the same chain with each pair's Cgd, less its
neutraliser's, feeding the slope of its ring phase into the summing node, read from the output's
crossings as the lo bench reads them.

The tool picks the stage 1 pair's gm/ID from the ring's least swing and the sign pair's from stage 1's
least swing (both with 20 percent to spare), then tries every choice of stage 1 and stage 2 tail
fingers and stage 1 swing in order of current. For each it sets R2 so that amp_mv is centred in
the design window of 384 to 418 mV and takes the first choice that holds the window, a pull under
0.5 degrees and the headroom of every tail and pair at every corner. A request that no choice
holds is refused with the figure, the part and the corner.

The sizes below are those of ``abelo size --freq 500e6`` at df7b13d, on the wiring recorded from
the layout of the same sizes.

.. list-table::
   :header-rows: 1

   * - corner
     - amp_mv
     - stage 1 peak, mV
     - tau1, ps
     - tau2, ps
     - worst pull, deg
     - stage 1 tail, uA
     - stage 2 tail, uA
   * - tt, 27 C, 1.8 V
     - 399.3
     - 315.3
     - 404
     - 156
     - 0.011
     - 33.8
     - 81.2
   * - ss_hi, -40 C, 1.62 V
     - 387.6
     - 289.7
     - 476
     - 181
     - 0.002
     - 28.9
     - 69.5
   * - ss_lo, 125 C, 1.62 V
     - 385.1
     - 317.6
     - 354
     - 134
     - 0.032
     - 39.6
     - 95.4
   * - ff_lo, -40 C, 1.98 V
     - 418.0
     - 349.1
     - 336
     - 131
     - 0.003
     - 40.1
     - 96.5
   * - ff_hi, 125 C, 1.98 V
     - 385.2
     - 298.2
     - 454
     - 178
     - 0.097
     - 30.1
     - 72.3

Current
-------

The tool predicts, at tt, 3.119 mA for lo_core: the ring 2.561 mA, lo_bias 0.126 mA with its copies,
the selector's stage 1 0.270 mA (eight conducting pairs) and stage 2 0.162 mA (two sign pairs). That
is 119 uA above the 3 mA bound of the idd row, which stays on the pending list with these shares. The
ring carries most of the current. It is sized on the extracted ring inputs of phase_sel, whose phase
bus puts 16.6 fF a node as the ring weighs it (Trim bank and ring model). The summing-node wiring
(20.0 fF a node as its differential signal sees it) is the selector's largest load, about 56 percent
of the summing node.

Accuracy
--------

``make selaccuracy`` holds the model against ngspice on the phase_sel schematic driven by sixteen
ideal phases, with the extracted wiring of the summing nodes and outputs as capacitors on both sides
(Accuracy of the selector model). At the tree of commit df7b13d, model / ngspice:

.. list-table::
   :header-rows: 1

   * - case
     - stage 1 peak, mV
     - stage 2 peak, mV
     - stage 1 + 2 delay, ps
     - worst pull, deg
     - largest pull difference, deg
   * - tt
     - 315.3 / 311.1
     - 399.3 / 404.5
     - 405.4 / 373.3
     - 0.011 / 0.054
     - 0.054
   * - ss
     - 308.8 / 302.5
     - 392.9 / 396.2
     - 411.3 / 384.7
     - 0.007 / 0.052
     - 0.052
   * - ff
     - 321.9 / 318.8
     - 405.3 / 410.8
     - 398.9 / 361.3
     - 0.018 / 0.058
     - 0.057
   * - tt_no_neutraliser
     - 334.4 / 320.1
     - 403.8 / 408.7
     - 380.9 / 350.4
     - 1.742 / 1.592
     - 0.201

Every peak and delay holds the 15 percent bound and every neutralised pull the 0.2 degrees. The
pull without neutralisers holds its course and sign and is listed as a miss at two codes, where it
parts from ngspice by up to 0.20 degrees.

Load check
----------

The sel_load bench of signoff drives the two inputs of each ring stage of the extracted phase_sel
in anti-phase at 500 MHz, as the ring does, for the 16 codes and with every select low, and reads
the capacitance of each input. The own row sel_load_spread bounds each input's largest less least
at 0.3 fF at every corner. In ``signoff run signoff/lo_core.toml`` on the
tree of commit df7b13d (the sizes above and their layout) the worst input's spread was 0.0246 fF
at ss_lo to 0.0345 fF at ff_hi. The fault dummy_pair_removed_load takes the dummy pair of phase 3
out of both generators in a copy (``tests/faults/dummy_pair_removed_load.patch``). In the same run
its extracted copy read 0.4001 to 0.4751 fF (ss_hi) and failed the row at all five corners, so the
fault was caught. With the pair missing, p3 and n3 lose the conducting pair's Cgs at the codes
where the dummy would conduct. The bench reads the spread of each input over the codes, so it sees
the fault through that step of about 0.4 fF, while the 4.4 fF that the missing pair takes off p3 and
n3 at every code is not compared with the other inputs.

Amplitude of the joined cells
-----------------------------

The extracted ring_vco, lo_bias and phase_sel were joined directly, as lo_core will join them, on
copies of the ring bench's decks from ``signoff run signoff/lo_core.toml`` at the tree of commit
df7b13d (lo_bias on vref 1.2 V, cload on each output). Each corner ran at the trim code nearest
500 MHz, and ngspice read the differential peak of lo_ip - lo_in and lo_qp - lo_qn from 28 to
48 ns. The script that wrote these decks is not committed.

.. list-table::
   :header-rows: 1

   * - corner
     - trim code
     - frequency, MHz
     - selector codes
     - amp_mv
     - model amp_mv
   * - tt, 27 C, 1.8 V
     - 7
     - 496.9
     - 0
     - 419.7 to 420.1
     - 399.3
   * - ss_hi, -40 C, 1.62 V
     - 4
     - 509.7
     - 0
     - 416.1 to 416.6
     - 387.6
   * - ss_lo, 125 C, 1.62 V
     - 10
     - 505.0
     - 0 to 15
     - 365.3 to 366.8
     - 385.1
   * - ff_lo, -40 C, 1.98 V
     - 13
     - 495.5
     - 0 to 15
     - 439.2 to 439.5
     - 418.0
   * - ff_hi, 125 C, 1.98 V
     - 4
     - 492.6
     - 0
     - 399.7 to 400.7
     - 385.2

ss_lo lies below the window's 378 mV and ff_lo above its 424 mV, 1.61 dB apart, where the model
predicted 385.1 to 418.0 mV. At ff_lo and ss_lo the 16 codes lie within 0.006 and 0.035 dB of each
other, so the spread across codes holds at both. With vref at the ends of its 2 percent
(Reference-to-current bias, Ports), 1.224 V at ff_lo read 449.5 mV and 1.176 V at ss_lo read 352.1
to 353.0 mV. The figures of the first section come from the same decks at the ring bench's
temperature and supply extremes, at selector code 0 and the trim codes on either side of 500 MHz.
sel_amp_window stays pending until the lo bench of lo_core judges it.

Open points
-----------

- lo_core's predicted current passes 3 mA (Current).
- On the extracted cells joined directly, the output amplitude already passes the top of the window
  at ff_lo and its bottom at ss_lo, and varies by more than 1 dB across the corners, against the
  model's 385.1 to 418.0 mV (Amplitude of the joined cells).
- Without neutralisers the model's pull parts from ngspice's by up to 0.20 degrees, past the 0.2
  degrees that the neutralised cases hold. It is listed as a miss of the proof.
- The accuracy proof takes about 5 to 17 minutes on six to eight cores and is not a CI step.
