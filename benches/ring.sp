* ring: ring_vco fed from a resistor bias, each output loaded by the selector's stage 1 input

* Until lo_bias exists, ibias comes through a res_xhigh_po from an ideal voltage, so the tail
* current follows the resistor corner as lo_bias will make it follow.
.include build/netlist/ring_bench.spice

* The supply ramps up from zero. Solved at full supply, the operating point at tt, -40 C and 1.62 V
* once settled with 98 V on a ring node (the behavioural body of res_xhigh_po gives Newton a second,
* unphysical root), and that ring never started.
vdd vdd 0 pwl(0 0 1n {vdd})
vss vss 0 0
vb vb 0 {vbias}
xrb vb ibias vss sky130_fd_pr__res_xhigh_po_0p35 l={rbias_l}

xdut p0 p1 p2 p3 p4 p5 p6 p7 n0 n1 n2 n3 n4 n5 n6 n7 trim0 trim1 trim2 trim3 ibias vdd vss ring_vco
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0

xload0 p0 n0 vdd vss sel_input
xload1 p1 n1 vdd vss sel_input
xload2 p2 n2 vdd vss sel_input
xload3 p3 n3 vdd vss sel_input
xload4 p4 n4 vdd vss sel_input
xload5 p5 n5 vdd vss sel_input
xload6 p6 n6 vdd vss sel_input
xload7 p7 n7 vdd vss sel_input

* START-UP KICK
* A .ic on ring nodes followed by a reset once left the ring stuck, so it starts from a short pull on p0
* after the supply is up.
ikick p0 vss pulse(0 50u 1.5n 20p 20p 200p 1)

.control
set num_threads=1
tran 1p 40n 0 4p
let d0 = v(p0) - v(n0)
let d1 = v(p1) - v(n1)
let d2 = v(p2) - v(n2)
let d3 = v(p3) - v(n3)
let d4 = v(p4) - v(n4)
let d5 = v(p5) - v(n5)
let d6 = v(p6) - v(n6)
let d7 = v(p7) - v(n7)
let supply = -1000 * i(vdd)
meas tran idd_ma avg supply from=20n to=40n
set wr_singlescale
set wr_vecnames
set wr_nomsg
wrdata ring.dat d0 d1 d2 d3 d4 d5 d6 d7
.endc
.end
