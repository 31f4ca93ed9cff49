* ring_vco fed from lo_bias, each output loaded by the selector's stage 1 input and the phase bus

.include build/netlist/ring_bench.spice

* The operating point is solved at full supply from nodesets at the balanced ring (every node half a
* swing below vdd). A supply ramp from zero kicked ibias up through the tails' gate-drain capacitance,
* and the tail current then took 16 to 30 ns to settle. The decks check the point before each run,
* because Newton can settle on a second, unphysical root of the behavioural body of res_xhigh_po.
vdd vdd 0 {vdd}
.param balance={vdd - 0.2}
.nodeset v(ibias)=0.9
.nodeset v(p0)={balance} v(p1)={balance} v(p2)={balance} v(p3)={balance}
.nodeset v(p4)={balance} v(p5)={balance} v(p6)={balance} v(p7)={balance}
.nodeset v(n0)={balance} v(n1)={balance} v(n2)={balance} v(n3)={balance}
.nodeset v(n4)={balance} v(n5)={balance} v(n6)={balance} v(n7)={balance}
vss vss 0 0

* BIAS
* vref stands in for the chip's bandgap.
vref vref 0 1.2
xbias vref ibias ibias_sel vdd vss lo_bias
xsel_mirror ibias_sel vss sel_mirror

xdut p0 p1 p2 p3 p4 p5 p6 p7 n0 n1 n2 n3 n4 n5 n6 n7 trim0 trim1 trim2 trim3 ibias vdd vss ring_vco

* TRIM CODE
.param code=0
vtrim0 trim0 0 {vdd * (floor(code / 1) - 2 * floor(code / 2))}
vtrim1 trim1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vtrim2 trim2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vtrim3 trim3 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}

* SELECTOR INPUTS
xload0 p0 n0 vdd vss sel_input
xload1 p1 n1 vdd vss sel_input
xload2 p2 n2 vdd vss sel_input
xload3 p3 n3 vdd vss sel_input
xload4 p4 n4 vdd vss sel_input
xload5 p5 n5 vdd vss sel_input
xload6 p6 n6 vdd vss sel_input
xload7 p7 n7 vdd vss sel_input

* PHASE BUS STAND-IN
* An ideal bus_f (15 fF) from every ring node to vss stands in for the phase bus of lo_core in
* these benches only. It goes when the benches hold the extracted lo_core.
cbus_p0 p0 vss {bus_f}
cbus_p1 p1 vss {bus_f}
cbus_p2 p2 vss {bus_f}
cbus_p3 p3 vss {bus_f}
cbus_p4 p4 vss {bus_f}
cbus_p5 p5 vss {bus_f}
cbus_p6 p6 vss {bus_f}
cbus_p7 p7 vss {bus_f}
cbus_n0 n0 vss {bus_f}
cbus_n1 n1 vss {bus_f}
cbus_n2 n2 vss {bus_f}
cbus_n3 n3 vss {bus_f}
cbus_n4 n4 vss {bus_f}
cbus_n5 n5 vss {bus_f}
cbus_n6 n6 vss {bus_f}
cbus_n7 n7 vss {bus_f}

* START-UP KICK
* A .ic on ring nodes followed by a reset once left the ring stuck, so each run starts from a short
* pull on p0 out of the balanced operating point.
ikick p0 vss pulse(0 50u 0.2n 20p 20p 200p 1)
