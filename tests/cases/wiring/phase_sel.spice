* stand-in for an extracted phase_sel in the wiring tests: capacitors only, with values that the tests add up
.subckt phase_sel si_p si_n sq_p sq_n lo_ip lo_in lo_qp lo_qn vdd vss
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
.ends
