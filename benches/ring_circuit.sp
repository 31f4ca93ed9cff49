* ring_vco and phase_sel fed from lo_bias, as lo_core joins them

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

xdut p0 p1 p2 p3 p4 p5 p6 p7 n0 n1 n2 n3 n4 n5 n6 n7 trim0 trim1 trim2 trim3 ibias vdd vss ring_vco

* TRIM CODE
.param code=0
vtrim0 trim0 0 {vdd * (floor(code / 1) - 2 * floor(code / 2))}
vtrim1 trim1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vtrim2 trim2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vtrim3 trim3 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}

* SELECTOR
* phase_sel holds its own phase bus and mirror input, and stays at code 0 (I pair 0, Q pair 4 with
* its sign high) while the trim code steps.
xsel p0 p1 p2 p3 p4 p5 p6 p7 n0 n1 n2 n3 n4 n5 n6 n7
+ sel_i0 sel_i1 sel_i2 sel_i3 sel_i4 sel_i5 sel_i6 sel_i7 sel_q0 sel_q1 sel_q2 sel_q3 sel_q4 sel_q5 sel_q6 sel_q7
+ sign_i sign_q ibias_sel lo_ip lo_in lo_qp lo_qn vdd vss phase_sel
vsel_i0 sel_i0 vss {vdd}
vsel_i1 sel_i1 vss 0
vsel_i2 sel_i2 vss 0
vsel_i3 sel_i3 vss 0
vsel_i4 sel_i4 vss 0
vsel_i5 sel_i5 vss 0
vsel_i6 sel_i6 vss 0
vsel_i7 sel_i7 vss 0
vsel_q0 sel_q0 vss 0
vsel_q1 sel_q1 vss 0
vsel_q2 sel_q2 vss 0
vsel_q3 sel_q3 vss 0
vsel_q4 sel_q4 vss {vdd}
vsel_q5 sel_q5 vss 0
vsel_q6 sel_q6 vss 0
vsel_q7 sel_q7 vss 0
vsign_i sign_i vss 0
vsign_q sign_q vss {vdd}
cl_ip lo_ip vss {cload}
cl_in lo_in vss {cload}
cl_qp lo_qp vss {cload}
cl_qn lo_qn vss {cload}

* START-UP KICK
* A .ic on ring nodes followed by a reset once left the ring stuck, so each run starts from a short
* pull on p0 out of the balanced operating point.
ikick p0 vss pulse(0 50u 0.2n 20p 20p 200p 1)
