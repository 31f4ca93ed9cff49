# abelo

abelo sizes multi-phase CML ring oscillators and LO phase selectors on SKY130 1.8 V devices, and
generates, lays out and signs off the blocks it sizes. The block in this repository is the LO core
of one phased-array element: an eight-stage CML ring at 500 MHz whose outputs give 16 phases 22.5
degrees apart, with a switched MIM trim bank and a two-stage phase selector.

## Set-up and use

On a fresh machine two commands do all the set-up and work:

    make          # size, generate, lay out and sign off the block at the 500 MHz default
    make test     # the tests (pytest)

`make` creates two venvs: .venv for abelo (numpy, scipy, pandas, klayout, pytest) and .venv-hdl21
for the netlist generators (hdl21 7.0.0 and sky130-hdl21 7.0.0, which pin other versions than
abelo). `FREQ=...` sets another frequency. The flow is one way:

| step | command | writes |
|---|---|---|
| tables | `abelo tables` (ngspice sweeps, one thread a run, over the cores) | build/tables/DEVICE_CORNER_TEMP.csv |
| sizing | `abelo size --freq 500e6` (stage, ring, trim bank, lo_bias and phase_sel, from runs/ring_vco.wiring.json and runs/phase_sel.wiring.json) | build/sizes/lo_core.json |
| netlists | `python -m generators.CELL` (Hdl21) | build/netlist/CELL.spice |
| layout | `python -m layout` (Magic Tcl, Magic's sky130 device generators) | build/mag, build/gds |
| sign-off | `signoff run signoff/lo_core.toml`, then `abelo wiring check` for ring_vco and phase_sel | build/signoff/lo_core/report.json |

One stage can be sized on its own from a swing, a delay and a load:

    abelo size --swing 0.4 --delay 125e-12 --load 30e-15    # writes build/sizes/stage.json

The ring model reads the extracted wiring of each ring node from runs/ring_vco.wiring.json, and that
of phase_sel's ring inputs from runs/phase_sel.wiring.json, each of which names the signoff run that
measured it. After a layout change, `make wiring RUN="..."` records the
last run's figures, and `make sizes` sizes the ring again. `abelo wiring check` fails when a signoff
run's ring_vco.wiring_fF differs from the committed figure by more than 10 percent. The trim bank and
the ring model are described in doc/trim.rst. The selector model reads the extracted wiring of its
summing nodes and outputs from runs/phase_sel.wiring.json in the same way (`abelo wiring record
--cell phase_sel`, `abelo wiring check --cell phase_sel`). The check of phase_sel also fails when
the mean capacitance of its ring inputs moves by more than 10 percent.

`make accuracy` holds the stage model against ngspice on a three-stage chain for three targets at
tt, ss and ff, prints the table and fails past 15 percent. The model, its checks and its accuracy
are in doc/sizing.rst.

`make selaccuracy` holds the selector model against ngspice on the phase_sel netlist, driven by
sixteen ideal ring phases of the ring model's shape, for every code at tt, ss and ff and at tt without
the neutralisers. It prints the stage figures and the pull of every code and fails past 15 percent or
0.2 degrees, but for the pull without the neutralisers, which stands as a listed miss. A run takes 5
to 17 minutes on six to eight cores (Accuracy of the selector model, Timing), so it is not a CI
step. `make selsteps` repeats it at half the largest step (doc/selector_accuracy.rst). The
selector's design, sizes and load check are in doc/selector.rst.

`make convergence` reruns the ring bench at its slowest and fastest points at the deck's lengths,
at half its largest time step and with twice its settling and window, and fails when a phase step
moves by more than 0.05 degrees or a frequency by more than 0.5 percent against either of them
(doc/timing.rst). It runs on the extracted cells; `make convergence SCHEMATIC=--schematic` runs it
on the schematics.

`abelo size --freq` also predicts the mismatch sigma of the phase step and of every code from the
kit's coefficients, and the share of parts whose every code stays within 2 degrees (doc/mismatch.rst).
The ring_mc bench reads the step on the extracted ring for the step_sigma row, 40 samples in
`signoff run`. `make mc500` runs the same bench for 500 samples and prints the mean, sigma and worst
of the step and of the worst code error beside those of the first 40. `python -m abelo.mc FOLDER
--record runs/ring_mc.samples.csv --run "..."` records a run's samples, which the tests hold the
prediction against.

The bias bench of signoff (`python -m abelo.bias_bench`, bench "bias") reads the loop gain of
lo_bias with a 0 V source carrying AC 1 between rtop and the gate of the OTA input on it, and the
start-up of ibias_ring on a 100 ns vref ramp, with the ring's and the selector's mirror inputs on the
ports (build/netlist/bias_bench.spice, from the sizes). `make loopcheck` opens the loop fully at tt
instead, with a large inductor and capacitor, and fails when the two readings differ by more than
2 degrees or 5 percent. `make biaslengths` reruns the start-up of every point at twice the length and
at half the largest step.

The planted faults are patches in tests/faults that signoff applies to a copy of the project
(`[[fault]]` entries in signoff/lo_core.toml). half_length_load draws one load resistor of stage 0 at
half length and must fail the step_err row.

## Tools

The project needs ngspice, Magic, netgen, KLayout, Python 3.11, the SKY130 kit under `$PDK_ROOT`
(sky130A), and the sign-off command `signoff`. Only a last line of SIGNOFF PASS from `signoff run`
is signed off. SIGNOFF OPEN means that every failure is on the list of open items,
signoff/pending, and is not a sign-off.

## Layout of the repository

| folder | holds |
|---|---|
| abelo/ | the sizing tool (gm/ID tables, stage model, ring and trim model, selector model, LO core sizes, accuracy proofs), the ngspice runner and the phase reading |
| generators/ | Hdl21 generators, one module a cell, and the parts of the benches that follow the sizes |
| layout/ | Magic Tcl writers, placement, routing and the guard ring check |
| benches/ | ngspice decks for signoff, and the decks of the two accuracy proofs |
| signoff/ | lo_core.toml, the locked limits lo_core.limits.toml, and pending |
| doc/ | design notes, the review table, timing |
| runs/ | figures of signoff runs that the sizing reads, each naming its run |
| tests/ | pytest, with tests/cases (own inputs), tests/fixtures (files from elsewhere) and tests/faults (planted bugs) |

CI is `.ci/run`: it installs what it uses, makes both venvs, runs `make test`, sweeps the tables,
sizes the block, runs `make accuracy`, builds every netlist and layout from source, runs
`signoff run signoff/lo_core.toml` whole (with the half_length_load fault), `abelo wiring check` and
`python -m abelo.mc build/signoff/lo_core` on the 40 step_sigma samples, prints signoff/pending and
fails when any of them fails.
