* chain: three cml_stage cells in a row, the middle one measured against the sizing tool

* The run folder holds params.spice (models, temperature, sizes) and cml_stage.spice (the generator's netlist).
.include params.spice
.include cml_stage.spice
.csparam tstep={step}
.csparam tstop={4*period}

vdd vdd 0 {vdd}
vss vss 0 0
iref vdd ibias {ibias}
xmirror ibias ibias vss vss sky130_fd_pr__nfet_01v8 w={tail_w} l={tail_l} nf=1 ad={0.29*tail_w} as={0.29*tail_w}
+ pd={2*(tail_w+0.29)} ps={2*(tail_w+0.29)} nrd={0.29/tail_w} nrs={0.29/tail_w}

* DRIVE: a differential square wave of the swing about the outputs' common mode, balanced at DC
vinp inp vss dc {vdd-swing/2} ac 0.5 pulse({vdd-swing} {vdd} {period/4} {edge} {edge} {period/2-edge} {period})
vinn inn vss dc {vdd-swing/2} ac 0.5 180 pulse({vdd} {vdd-swing} {period/4} {edge} {edge} {period/2-edge} {period})

x1 inp inn a1p a1n ibias vdd vss cml_stage
x2 a1p a1n a2p a2n ibias vdd vss cml_stage
x3 a2p a2n a3p a3n ibias vdd vss cml_stage
cl1p a1p vss {load}
cl1n a1n vss {load}
cl2p a2p vss {load}
cl2n a2n vss {load}
cl3p a3p vss {load}
cl3n a3n vss {load}

.control
set num_threads=1
* GAIN of the middle stage at balance
op
ac lin 1 1k 1k
let gain = abs(v(a2p) - v(a2n)) / abs(v(a1p) - v(a1n))
print gain

* DELAY AND SWING from four periods, the last two measured
tran $&tstep $&tstop 0 $&tstep
let d1 = v(a1p) - v(a1n)
let d2 = v(a2p) - v(a2n)
let out = v(a2p)
set wr_singlescale
set wr_vecnames
set wr_nomsg
wrdata chain.dat d1 d2 out
.endc
.end
