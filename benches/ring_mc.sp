* ring_mc: one mismatch sample of ring_vco as the ring bench feeds it, at the trim code nearest 500 MHz

.include benches/ring_circuit.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set wr_nomsg

* LENGTHS
* Codes 0 and 15 run only to find the code, so they take a coarser step and a shorter window than
* the run at the chosen code, whose window is saved. Each set was held against runs at half the
* largest step and at twice the settling and window (Timing of the first extracted runs, section
* Length of the mismatch bench).
let settle0 = 8n
let window0 = 4n
let maxstep0 = 32p
let settle15 = 8n
let window15 = 12n
let maxstep15 = 50p
let settle = 8.4n
let window = 8.4n
let maxstep = 28p

* Each run stops a third of a largest step past its window, clear of the time points, which fall on
* whole or half largest steps. Runs of the ring bench that stopped on one ended in 'timestep too small'.
let stop0 = settle0 + window0 + maxstep0 / 3
let stop15 = settle15 + window15 + maxstep15 / 3
let stop = settle + window + maxstep / 3
let target_mhz = 500

* OPERATING POINT
* Newton from the nodesets settled with 98 V on a ring node at tt, -40 C and 1.62 V, and with -3.2 V
* on one at ss_lo, -40 C and 1.98 V in the half_length_load copy, second roots of the behavioural body
* of res_xhigh_po on which the ring never starts. Source stepping found the balanced point there, but
* it found such a root in one mismatch sample where Newton had not. So each run's point is taken by
* Newton first and by source stepping when it or the reference resistor lies outside the rails.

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
meas tran first0 when d0=0 rise=1
meas tran second0 when d0=0 rise=2
meas tran last0 when d0=0 rise=last
let cycles0 = floor((last0 - first0) / (second0 - first0) + 0.5)
let freq0_mhz = 1e-6 * cycles0 / (last0 - first0)
set plot0 = $curplot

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
meas tran first15 when d0=0 rise=1
meas tran second15 when d0=0 rise=2
meas tran last15 when d0=0 rise=last
let cycles15 = floor((last15 - first15) / (second15 - first15) + 0.5)
let freq15_mhz = 1e-6 * cycles15 / (last15 - first15)

* NEAREST CODE
* Vectors stay in the plot of their run, so code 0's reading is fetched by the plot's name. The
* period is taken as linear in the code.
let freq0_mhz = {$plot0}.freq0_mhz
let share = (1 / target_mhz - 1 / freq0_mhz) / (1 / freq15_mhz - 1 / freq0_mhz)
let search_code = floor(15 * share + 0.5)
if search_code < 0
  let search_code = 0
end
if search_code > 15
  let search_code = 15
end
print freq0_mhz freq15_mhz search_code

* CHOSEN CODE
alterparam code=$&search_code
reset
op
compose nodes values v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(n0) v(n1) v(n2) v(n3) v(n4) v(n5) v(n6) v(n7) v(xbias.rtop) v(xbias.rref1) v(xbias.rref2) v(xbias.rref3)
if vecmin(nodes) < 0 | vecmax(nodes) > v(vdd) + 0.1
  echo "operating point outside the rails, taken again by source stepping"
  option noopiter
  option gminsteps=0
end
tran 1p $&stop $&settle $&maxstep
let d0 = v(p0) - v(n0)
let d1 = v(p1) - v(n1)
let d2 = v(p2) - v(n2)
let d3 = v(p3) - v(n3)
let d4 = v(p4) - v(n4)
let d5 = v(p5) - v(n5)
let d6 = v(p6) - v(n6)
let d7 = v(p7) - v(n7)
wrdata ring_mc.dat d0 d1 d2 d3 d4 d5 d6 d7
.endc
.end
