* load_cell: a stand-in for phase_sel made of capacitors, some switched by the select lines
.subckt phase_sel p0 p1 p2 p3 p4 p5 p6 p7 n0 n1 n2 n3 n4 n5 n6 n7
+ sel_i0 sel_i1 sel_i2 sel_i3 sel_i4 sel_i5 sel_i6 sel_i7 sel_q0 sel_q1 sel_q2 sel_q3 sel_q4 sel_q5 sel_q6 sel_q7
+ sign_i sign_q ibias lo_ip lo_in lo_qp lo_qn vdd vss
cp0 p0 vss 5f
cp1 p1 vss 5f
cp2 p2 vss 5f
cp3 p3 vss 5f
cp4 p4 vss 5f
cp5 p5 vss 5f
cp6 p6 vss 5f
cp7 p7 vss 5f
cn0 n0 vss 5f
cn1 n1 vss 5f
cn2 n2 vss 5f
cn3 n3 vss 5f
cn4 n4 vss 5f
cn5 n5 vss 5f
cn6 n6 vss 5f
cn7 n7 vss 5f
cpair3 p3 n3 2f
cacross p1 n2 1f

* SWITCHED
* Each select line sets the conductance of a behavioural resistor in series with its capacitor, which
* stands in for a switch because ngspice read the capacitor behind a sw element as absent in AC.
bi3 p3 on_i3 i = v(p3, on_i3) * (1e3 * v(sel_i3) + 1e-12)
con_i3 on_i3 vss 0.25f
bq5 n5 on_q5 i = v(n5, on_q5) * (1e3 * v(sel_q5) + 1e-12)
con_q5 on_q5 vss 0.4f
bsign_i n0 on_sign_i i = v(n0, on_sign_i) * (1e3 * v(sign_i) + 1e-12)
con_sign_i on_sign_i vss 0.1f
bsign_q p6 on_sign_q i = v(p6, on_sign_q) * (1e3 * v(sign_q) + 1e-12)
con_sign_q on_sign_q vss 0.1f

* OUTPUTS AND BIAS
rip lo_ip vdd 1k
rin lo_in vdd 1k
rqp lo_qp vdd 1k
rqn lo_qn vdd 1k
rbias ibias vss 10k
.ends
