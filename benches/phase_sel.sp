* phase_sel: the selector on sixteen ideal ring phases, every code in turn, against the selector model

* The run folder holds params.spice (models, temperature, supply, ibias, cload, timing), drive.spice
* (the sixteen phases as repeating PWL sources, written from the model's ring shape) and
* phase_sel.spice (the generator's netlist with the extracted wiring that the sizes were made with on
* each summing node, and in one case without the neutralisers). Each output carries cload and its
* extracted wiring.
.include params.spice
.include phase_sel.spice
.include drive.spice
.csparam tstep={step}
.csparam tstart={settle}
.csparam tstop={settle + window}

.param code=0
.param ipair={code - 8*floor(code/8)}
.param qring={code + 12 - 16*floor((code + 12)/16)}
.param qpair={qring - 8*floor(qring/8)}

vdd vdd 0 {vdd}
vss vss 0 0
iref vdd ibias {ibias}

* SELECTS: code c takes I pair c mod 8 and Q pair (c + 12) mod 8, each with its sign
vsel_i0 sel_i0 vss {ipair == 0 ? vdd : 0}
vsel_i1 sel_i1 vss {ipair == 1 ? vdd : 0}
vsel_i2 sel_i2 vss {ipair == 2 ? vdd : 0}
vsel_i3 sel_i3 vss {ipair == 3 ? vdd : 0}
vsel_i4 sel_i4 vss {ipair == 4 ? vdd : 0}
vsel_i5 sel_i5 vss {ipair == 5 ? vdd : 0}
vsel_i6 sel_i6 vss {ipair == 6 ? vdd : 0}
vsel_i7 sel_i7 vss {ipair == 7 ? vdd : 0}
vsel_q0 sel_q0 vss {qpair == 0 ? vdd : 0}
vsel_q1 sel_q1 vss {qpair == 1 ? vdd : 0}
vsel_q2 sel_q2 vss {qpair == 2 ? vdd : 0}
vsel_q3 sel_q3 vss {qpair == 3 ? vdd : 0}
vsel_q4 sel_q4 vss {qpair == 4 ? vdd : 0}
vsel_q5 sel_q5 vss {qpair == 5 ? vdd : 0}
vsel_q6 sel_q6 vss {qpair == 6 ? vdd : 0}
vsel_q7 sel_q7 vss {qpair == 7 ? vdd : 0}
vsign_i sign_i vss {code >= 8 ? vdd : 0}
vsign_q sign_q vss {qring >= 8 ? vdd : 0}

xsel p0 p1 p2 p3 p4 p5 p6 p7 n0 n1 n2 n3 n4 n5 n6 n7
+ sel_i0 sel_i1 sel_i2 sel_i3 sel_i4 sel_i5 sel_i6 sel_i7 sel_q0 sel_q1 sel_q2 sel_q3 sel_q4 sel_q5 sel_q6 sel_q7
+ sign_i sign_q ibias lo_ip lo_in lo_qp lo_qn vdd vss phase_sel
cl_ip lo_ip vss {cload}
cl_in lo_in vss {cload}
cl_qp lo_qp vss {cload}
cl_qn lo_qn vss {cload}
cw_ip lo_ip vss {wire}
cw_in lo_in vss {wire}
cw_qp lo_qp vss {wire}
cw_qn lo_qn vss {wire}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set wr_nomsg
* one transient a code, the window of whole periods written after the settling
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $code
  reset
  tran $&tstep $&tstop $&tstart $&tstep
  let d0 = v(p0) - v(n0)
  let si = v(xsel.si_p) - v(xsel.si_n)
  let sq = v(xsel.sq_p) - v(xsel.sq_n)
  let loi = v(lo_ip) - v(lo_in)
  let loq = v(lo_qp) - v(lo_qn)
  wrdata code{$code}.dat d0 si sq loi loq
  destroy all
end
.endc
.end
