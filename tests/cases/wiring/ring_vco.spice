* made-up extracted netlist for the wiring reader: two capacitors on p0, one between p0 and n0, two to p0's trim plates,
* the MSB plate to vss and to its trim line, one between two plates of one slice, and device lines
.subckt ring_vco p0 p1 p2 p3 p4 p5 p6 p7 n0 n1 n2 n3 n4 n5 n6 n7 trim0 trim1 trim2 trim3 ibias vdd vss
X0 p0 n7 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
Xcap p0 bottom sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Cw0 p0 vss 4e-15
Cw1 p0 n0 1.5e-15
Cw2 ibias vss 5e-14
Cw18 p0 xtrim_p0_bottom3 9e-16
Cw19 xtrim_p0_bottom0 p0 4e-16
Cw20 xtrim_p0_bottom3 vss 2e-15
Cw21 trim3 xtrim_p0_bottom3 5e-16
Cw22 xtrim_p0_bottom0 xtrim_p0_bottom3 7e-16
Cw3 p1 vss 7e-15
Cw4 p2 vss 7e-15
Cw5 p3 vss 7e-15
Cw6 p4 vss 7e-15
Cw7 p5 vss 7e-15
Cw8 p6 vss 7e-15
Cw9 p7 vss 7e-15
Cw10 n0 vss 5.5e-15
Cw11 n1 vss 7e-15
Cw12 n2 vss 7e-15
Cw13 n3 vss 7e-15
Cw14 n4 vss 7e-15
Cw15 n5 vss 7e-15
Cw16 n6 vss 7e-15
Cw17 n7 vss 8e-15
.ends
