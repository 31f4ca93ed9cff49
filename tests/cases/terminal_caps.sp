* terminal_caps: small-signal capacitances of one 2 um nfet_01v8 finger, from AC currents at 1 MHz
.lib LIBRARY tt
.temp 27
vd d 0 dc 1.0
vg g 0 dc 0.96 ac 1
vb b 0 dc -0.8
xm d g 0 b sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
.control
ac lin 1 1e6 1e6
let cgg = -imag(i(vg)) / (2 * pi * 1e6) / 2
let cdg = imag(i(vd)) / (2 * pi * 1e6) / 2
print cgg
alter vg ac=0
alter vd ac=1
ac lin 1 1e6 1e6
let cdd = -imag(i(vd)) / (2 * pi * 1e6) / 2
let cgd = imag(i(vg)) / (2 * pi * 1e6) / 2
print cdd cgd
.endc
.end
