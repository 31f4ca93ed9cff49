* drain_junction: drain junction of one 2 um nfet_01v8 finger, as the difference of the drain capacitance
* from AC currents at 1 MHz with and without its drain area and perimeter
.lib LIBRARY tt
.temp 27
vd d 0 dc 0.2 ac 1
vn n 0 dc 0.2 ac 1
vg g 0 dc 0
vb b 0 dc 0
xm d g 0 b sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xn n g 0 b sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0 as=0.58 pd=0 ps=4.58 nrd=0.145 nrs=0.145
.control
ac lin 1 1e6 1e6
let cjd = (imag(i(vn)) - imag(i(vd))) / (2 * pi * 1e6) / 2
print cjd
.endc
.end
