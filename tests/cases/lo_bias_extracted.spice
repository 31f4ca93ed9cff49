* made-up extracted netlist of lo_bias in Magic's form, one line a device: pair_fb drawn as two
* fingers, one with drain and source swapped, an nfet with its drain on rtop, and wiring capacitors
.subckt lo_bias vref ibias_ring ibias_sel vdd vss
X0 vdd nbias vss sky130_fd_pr__res_xhigh_po_0p35 l=14.05
X1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 ad=0.696 pd=5.38 as=0.696 ps=5.38 w=2.4 l=1
X2 tail nbias vss vss sky130_fd_pr__nfet_01v8 ad=0.696 pd=5.38 as=0.696 ps=5.38 w=2.4 l=1
X3 mirror rtop tail vss sky130_fd_pr__nfet_01v8 ad=0.4988 pd=4.02 as=0.4988 ps=4.02 w=1.72 l=1
X4 tail rtop mirror vss sky130_fd_pr__nfet_01v8 ad=0.4988 pd=4.02 as=0.4988 ps=4.02 w=1.72 l=1
X5 gate vref tail vss sky130_fd_pr__nfet_01v8 ad=0.4988 pd=4.02 as=0.4988 ps=4.02 w=1.72 l=1
X6 tail vref gate vss sky130_fd_pr__nfet_01v8 ad=0.4988 pd=4.02 as=0.4988 ps=4.02 w=1.72 l=1
X7 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.5307 pd=4.24 as=0.5307 ps=4.24 w=1.83 l=1
X8 gate mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.5307 pd=4.24 as=0.5307 ps=4.24 w=1.83 l=1
X9 rtop gate vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=2.642 pd=18.8 as=2.642 ps=18.8 w=9.11 l=1
X10 ibias_ring gate vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=2.642 pd=18.8 as=2.642 ps=18.8 w=9.11 l=1
X11 rtop vss vss vss sky130_fd_pr__nfet_01v8 ad=0.116 pd=1.38 as=0.116 ps=1.38 w=0.4 l=1
X12 gate zero vss sky130_fd_pr__res_xhigh_po_0p35 l=0.87
X13 rtop zero sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X14 rtop rref1 vss sky130_fd_pr__res_xhigh_po_1p41 l=8.39
Cw0 rtop vss 4.2e-15
Cw1 gate rtop 1.1e-15
Cw2 mirror vss 2.5e-15
.ends lo_bias
