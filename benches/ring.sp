* ring: ring_vco driving phase_sel, both fed from lo_bias, at trim codes 0 and 15

.include benches/ring_circuit.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set wr_nomsg

* LENGTHS
* Set from the convergence check (python -m abelo.convergence, doc/timing.rst), which reruns copies
* of the deck with these lines changed. Only the measured window is saved, so the post script needs
* no lengths.
let settle0 = 8n
let window0 = 6n
let maxstep0 = 16p
let settle15 = 8n
let window15 = 16n
let maxstep15 = 40p

* Each run stops a third of a largest step past its window. Time points fall on whole or half
* largest steps, and runs that stopped on one (80 and 96 ns at 8 ps, 64.002 ns at 4 ps) ended in
* 'timestep too small' at the stop time.
let stop0 = settle0 + window0 + maxstep0 / 3
let stop15 = settle15 + window15 + maxstep15 / 3

* OPERATING POINT
* Newton from the nodesets settled with 98 V on a ring node at tt, -40 C and 1.62 V, and with -3.2 V
* on one at ss_lo, -40 C and 1.98 V in the half_length_load copy, second roots of the behavioural body
* of res_xhigh_po on which the ring never starts. Source stepping found the balanced point there, but
* it found such a root in one mismatch sample where Newton had not. So each run's point is taken by
* Newton first and by source stepping when it lies outside the rails. The reference resistor's nodes
* are checked too: at ss_hi, -40 C and 1.62 V Newton once left rtop at 2.9 V and Rref's taps at
* -78 to 42 V with every ring node at vdd and the pass device off.

* CODE 0
op
compose nodes values v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(n0) v(n1) v(n2) v(n3) v(n4) v(n5) v(n6) v(n7) v(xbias.rtop) v(xbias.rref1) v(xbias.rref2) v(xbias.rref3)
if vecmin(nodes) < 0 | vecmax(nodes) > v(vdd) + 0.1
  echo "operating point outside the rails, taken again by source stepping"
  option noopiter
  option gminsteps=0
end
tran 1p $&stop0 $&settle0 $&maxstep0
let d0 = v(p0) - v(n0)
let d1 = v(p1) - v(n1)
let d2 = v(p2) - v(n2)
let d3 = v(p3) - v(n3)
let d4 = v(p4) - v(n4)
let d5 = v(p5) - v(n5)
let d6 = v(p6) - v(n6)
let d7 = v(p7) - v(n7)
let supply = -1000 * i(vdd)
meas tran idd_ma avg supply
wrdata ring0.dat d0 d1 d2 d3 d4 d5 d6 d7

* CODE 15
* The run keeps its mismatch sample across alterparam and reset.
alterparam code=15
reset
op
compose nodes values v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(n0) v(n1) v(n2) v(n3) v(n4) v(n5) v(n6) v(n7) v(xbias.rtop) v(xbias.rref1) v(xbias.rref2) v(xbias.rref3)
if vecmin(nodes) < 0 | vecmax(nodes) > v(vdd) + 0.1
  echo "operating point outside the rails, taken again by source stepping"
  option noopiter
  option gminsteps=0
end
tran 1p $&stop15 $&settle15 $&maxstep15
let d0 = v(p0) - v(n0)
let d1 = v(p1) - v(n1)
let d2 = v(p2) - v(n2)
let d3 = v(p3) - v(n3)
let d4 = v(p4) - v(n4)
let d5 = v(p5) - v(n5)
let d6 = v(p6) - v(n6)
let d7 = v(p7) - v(n7)
wrdata ring15.dat d0 d1 d2 d3 d4 d5 d6 d7
.endc
.end
