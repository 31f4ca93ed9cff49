* phase_sel stand-in: ideal selection and sign through one RC a stage, for the bench's codes and reading
.subckt phase_sel p0 p1 p2 p3 p4 p5 p6 p7 n0 n1 n2 n3 n4 n5 n6 n7
+ sel_i0 sel_i1 sel_i2 sel_i3 sel_i4 sel_i5 sel_i6 sel_i7 sel_q0 sel_q1 sel_q2 sel_q3 sel_q4 sel_q5 sel_q6 sel_q7
+ sign_i sign_q ibias lo_ip lo_in lo_qp lo_qn vdd vss
rbias ibias vss 10k

* STAGE 1: the selected phase, with the select at vdd taken as one
bsel_i ai vss v = (v(sel_i0)*(v(p0)-v(n0)) + v(sel_i1)*(v(p1)-v(n1)) + v(sel_i2)*(v(p2)-v(n2)) + v(sel_i3)*(v(p3)-v(n3)) + v(sel_i4)*(v(p4)-v(n4)) + v(sel_i5)*(v(p5)-v(n5)) + v(sel_i6)*(v(p6)-v(n6)) + v(sel_i7)*(v(p7)-v(n7))) / v(vdd)
bsel_q aq vss v = (v(sel_q0)*(v(p0)-v(n0)) + v(sel_q1)*(v(p1)-v(n1)) + v(sel_q2)*(v(p2)-v(n2)) + v(sel_q3)*(v(p3)-v(n3)) + v(sel_q4)*(v(p4)-v(n4)) + v(sel_q5)*(v(p5)-v(n5)) + v(sel_q6)*(v(p6)-v(n6)) + v(sel_q7)*(v(p7)-v(n7))) / v(vdd)
ri ai si_p 10k
rq aq sq_p 10k
ci si_p vss 10f
cq sq_p vss 10f
vsi_n si_n vss 0
vsq_n sq_n vss 0

* STAGE 2: the sign, sign at vdd inverting
bsign_i bi vss v = (1 - 2*v(sign_i)/v(vdd)) * (v(si_p) - v(si_n))
bsign_q bq vss v = (1 - 2*v(sign_q)/v(vdd)) * (v(sq_p) - v(sq_n))
roi bi lo_ip 5k
roq bq lo_qp 5k
vlo_in lo_in vss 0
vlo_qn lo_qn vss 0
.ends
