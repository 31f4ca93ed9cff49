* stand-in for an extracted phase_sel in the wiring tests: capacitors only, with values that the tests add up
.subckt phase_sel p0 p1 p2 p3 p4 p5 p6 p7 n0 n1 n2 n3 n4 n5 n6 n7 si_p si_n sq_p sq_n lo_ip lo_in lo_qp lo_qn vdd vss
C0 si_p vss 3.0e-15
C1 si_p si_n 1.5e-15
C2 si_n vss 4.0e-15
C3 vdd si_n 0.5e-15
C4 sq_p vss 3.5e-15
C5 sq_n sq_p 1.0e-15
C6 sq_n vss 3.5e-15
C7 lo_ip vss 2.0e-15
C8 lo_in lo_ip 0.25e-15
C9 lo_in vss 2.0e-15
C10 lo_qp vss 2.2e-15
C11 lo_qn vss 2.2e-15
C12 si_p lo_ip 0.1e-15
C20 p0 vss 1.0e-15
C21 p1 vss 1.0e-15
C22 p2 vss 1.0e-15
C23 p3 vss 1.0e-15
C24 p4 vss 1.0e-15
C25 p5 vss 1.0e-15
C26 p6 vss 1.0e-15
C27 p7 vss 1.0e-15
C28 n0 vss 1.0e-15
C29 n1 vss 1.0e-15
C30 n2 vss 1.0e-15
C31 n3 vss 1.0e-15
C32 n4 vss 1.0e-15
C33 n5 vss 1.0e-15
C34 n6 vss 1.0e-15
C35 n7 vss 1.0e-15
C40 p0 n0 0.5e-15
C41 p1 p0 2.0e-15
C42 vdd p2 0.3e-15
C43 n7 p0 0.4e-15
C44 p3 n1 0.25e-15
.ends
