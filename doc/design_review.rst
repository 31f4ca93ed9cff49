Design review of the LO core
============================

The plan of the LO core was read by three reviewers, each taking one kind of failure across the
whole design. Their fifteen reports merge into the eight findings below. A second reading of the plan
and the specification added three cases, listed after them. No limit of the specification was
eased for any of them.

Each row names the test or run that covers the finding today, or the part of the work that will add
it. A run named here is a bench of ``signoff run signoff/lo_core.toml`` in CI.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 18 24 7 27 20

   * - #
     - fault
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - The node floor is far above the 22 fF first assumed.
     - Routed ring wiring of 120 um or more and the off trim branches give 30 to 44 fF a node. With a
       3 kOhm load and a 40 fF floor the trim span at ss_hi is 411 MHz, below 500 MHz.
     - high
     - The floor comes from a routed estimate and then from the extracted wiring. The load is near
       2.4 kOhm. Selector pairs sit beside their ring stage, the phase bus is ordered by phase, and
       the two lines of one node never run side by side.
     - The ring bench on the extracted ring_vco (trim_fmax, every corner and extreme). The stage
       model counts the next gates, own drains and resistor itself (``tests/test_stage.py``,
       ``test_node_capacitance_against_hand_calculation``). The ring model reads the extracted wiring
       of every ring node back from the committed run (``tests/test_wiring.py``), and CI fails when
       ring_vco.wiring_fF moves by more than 10 percent from it. The floor is 70.6 fF a node at tt
       with the trim off, phase_sel's inputs included, after the layout passes of doc/trim.rst (Node
       floor), and the ring draws 2.56 mA at tt to meet the trim rows on it.
   * - 2
     - The trim ratio does not cover the corner spread.
     - The kit grows each MIM edge by 0.15 +- 0.095 um, so a 1.33 um unit moves by +26 and -22.5
       percent. With the documented resistor coefficient and a 30 fF floor, fmin at res low and
       125 C is 556 MHz and 500 MHz falls outside the range.
     - high
     - About 140 fF switched a node in units drawn 2 um square. The tool evaluates the trim
       inequality with the kit's expressions, with and without the coefficient, and reports the
       margin.
     - ``tests/test_trim.py``: one unit at each capacitor corner against a hand calculation from
       the kit's expressions (``test_unit_capacitance_against_hand_calculation``), the inequality
       just inside and just past its limit (``test_inequality_just_inside_and_just_past_its_limit``),
       the switch against a hand calculation and its on resistance against ngspice.
       ``tests/test_ring.py``: the inequality on the ring's own figures and the worst points from
       unequal values in either order. The ring model evaluates the inequality at the 20 points of
       the trim rows, as the kit models the resistors and with the documented coefficient, and
       reports both margins (doc/trim.rst). trim_fmax, trim_fmin and trim_span pass on the extracted
       ring_vco with its trim bank at the 20 points (``signoff run`` on the tree of 324b04d), with a
       narrowest span of 529 MHz at ss_hi, 125 C and 1.62 V. The resistor temperature study bench is
       not built yet.
   * - 3
     - The load resistor is too small for the step sigma, and a one-edge phase reading adds offset.
     - 3 kOhm in res_xhigh_po_0p69 has 0.66 um2 (5.7 percent mismatch), worth 0.85 degrees alone.
       A one-edge reading adds about 2 degrees of load and pair offset. Half of its 0.95 um length is
       below 0.5 um, so the half-length fault can't be drawn.
     - high
     - The load is res_xhigh_po_1p41 with at least 1.8 um2 and a half length of at least 0.5 um,
       from the sizing, never a fixed device name. Every phase is the circular mean of the rising
       and falling zero crossings over whole cycles.
     - ``tests/test_phase.py`` (a sinusoid with a 20 mV offset kept within 0.01 degrees, an
       inverted signal read 180 degrees later). ``tests/test_kit.py`` (1.79 um2 and a 0.49 um half
       length refused, 1.8 um2 and 0.5 um accepted). ``tests/test_stage.py``: the sizing takes the
       load width from the budget and never a fixed device name
       (``test_load_resistor_follows_the_budget``, ``test_load_just_below_the_area_budget_takes_a_wider_resistor``,
       ``test_load_just_inside_the_area_budget_keeps_its_width``,
       ``test_load_takes_the_least_capacitance_in_either_order``,
       ``test_resistor_too_small_for_the_budget_fails``). step_sigma on the ring_mc bench: the
       step across the crossed link on the extracted ring_vco, 40 samples at tt at the trim code
       that the run finds nearest 500 MHz, read a sigma of 0.242 degrees against the limit of 1
       (``signoff run`` in CI), and ``make mc500`` read 0.225 degrees over 500 samples
       (doc/mismatch.rst). abelo predicts 0.247 degrees from the kit's mismatch coefficients
       (``tests/test_mismatch.py``: ``test_step_sigma_against_hand_calculation``,
       ``test_side_difference_has_no_first_order_step_change``, which holds the mean of both edges
       against the load and pair offsets, and ``test_step_sigma_against_the_40_samples``). The
       half_length_load fault (``tests/faults/half_length_load.patch``, stage 0's outp load at
       0.9 um against 1.8 um) is a ``[[fault]]`` on step_err in every CI run. The faulty ring kept
       oscillating at all 20 points and read 2.45 to 2.68 degrees of step error (``signoff run
       --only faults`` at commit 529fdec). ``tests/test_layout.py``
       (``test_half_length_load_patch_is_a_marked_layout_change``,
       ``test_half_length_load_draws_one_load_at_half_length``) holds the patch.
   * - 4
     - lo_bias runs out of headroom.
     - A pfet diode above an nfet pass device needs 1.03 V of VSG at ss_hi, which leaves at most
       0.49 V across Rref. A 1.2 V VREF then gives 40 percent of the current and 160 mV at the
       selector output, against 378 mV.
     - high
     - A pfet pass device from vdd into Rref with the mirrors on its gate, an nfet-input OTA, VREF
       of 1.2 V within 2 percent, compensation, and mirrors with L of 1 um or more.
     - lo_bias as planned, with pfet_01v8_lvt for the pass device, its copies and the OTA's load,
       because a pfet_01v8 needs 1.3 to 1.4 V of VSG at ss and -40 C and an nfet-input OTA's output
       can't reach its gate (Reference-to-current bias). abelo checks every device of the stack at
       the 20 points of the ring's rows with vref at both ends of its 2 percent
       (``tests/test_bias.py``: ``test_headroom_just_inside_and_just_past_its_limit``,
       ``test_least_headroom_from_unequal_values_in_either_order``,
       ``test_the_stack_holds_at_every_point``,
       ``test_a_reference_beyond_the_headroom_is_refused_by_device_and_corner``, and the currents
       against a hand calculation in ``test_reference_current_against_hand_calculation``); the
       least margin is 64 mV, on the pass device at ff_lo, 125 C and 1.62 V. The bias bench on the
       extracted lo_bias (rows bias_pm and bias_start of signoff/lo_core.toml, ``signoff run`` of
       commit d8d560c) read a phase margin of at least 81.3 degrees and a start-up of at most
       0.551 us at the 20 points, and ibias_ring 44.11 uA at ss_hi, -40 C and 1.62 V against
       50.02 uA at tt. sel_amp_window at ss_hi comes with the selector.
   * - 5
     - Feedthrough of idle stage 1 pairs pulls the phase of each code.
     - 0.49 fF of Cgd on eight pairs whose ring phasors do not cancel injects 5.6 percent of the
       wanted current and pulls codes 3, 4, 11 and 12 by about 2.2 degrees at tt.
     - high
     - Cross-coupled capacitors equal to Cgd at every stage 1 pair, or a cascode switched with its
       tail. The selector model holds the residual pull under 0.5 degrees.
     - Each stage 1 pair carries two neutralisers of its own fingers, source on vdd, from each
       input to the opposite output (Phase selector). The selector model reads the pull of every
       code from the crossings of its chain and refuses a selector whose pull reaches 0.5 degrees
       at any corner (``tests/test_selector.py``: ``test_pull_of_equal_uncancelled_pairs_matches_the_eight_phasors``
       holds the phasor sum against a hand calculation,
       ``test_neutralisers_equal_to_the_idle_cgd_leave_no_code_error``,
       ``test_pull_past_its_limit_names_the_corner``). ``make selaccuracy`` holds the model's pull
       of every code against ngspice on the phase_sel schematic driven by sixteen ideal phases, at
       tt, ss and ff with the neutralisers and at tt without them, where the pull is near 2.5
       degrees (Phase selector, Accuracy). sel_phase on the whole block comes with lo_core.
   * - 6
     - An ideal bias current in the ring bench flatters the trim rows.
     - With a fixed current the swing is 0.46 V at ss_hi and 0.34 V at ff_lo, so fmax and span read
       high and fmin low at the corners that bind them.
     - medium
     - The ring benches feed ring_vco from lo_bias, so the tail current follows vref / Rref. Until
       lo_bias existed they fed ibias through a res_xhigh_po from an ideal voltage.
     - The ring and ring_mc benches (``benches/ring_circuit.sp``) hold the extracted lo_bias and
       ring_vco, and phase_sel on ibias_sel. Their ideal elements are vref, vdd, the trim and select
       levels, the start-up kick and cload. Every ring row holds on them (``signoff run`` on the
       tree of df7b13d). The ring model takes each point's tail
       current from the bias model (``tests/test_ring.py``,
       ``test_model_reads_low_against_the_ring_fed_from_lo_bias``). amp_mv spreads 358.5 to
       396.9 mV over the 20 points on lo_bias against 349.9 to 400.2 mV on the resistor-fed bias
       (Reference-to-current bias, section The ring on lo_bias).
   * - 7
     - dummy_pair_removed can't break the amplitude row, and its miss had no place to stand.
     - Both selector stages switch fully, so one missing dummy pair moves the amplitude by under
       0.1 dB and one step by about 0.7 degrees.
     - high
     - The design stays as it is. The miss is listed as lo_core:faults:dummy_pair_removed when the
       fault is planted, and a second entry runs the same patch against a check that every ring
       node carries the same capacitance at all 16 codes within 0.3 fF.
     - The load check is built: the sel_load bench drives each ring stage's two inputs of the
       extracted phase_sel in anti-phase at 500 MHz for the 16 codes and all selects low, and the
       own row sel_load_spread bounds each input's spread at 0.3 fF at every corner. The
       dummy_pair_removed_load fault (``tests/faults/dummy_pair_removed_load.patch``, pair_d3 out
       of both generators) is a ``[[fault]]`` on that row in every CI run (Phase selector, Load
       check). The dummy_pair_removed entry on sel_amp_spread comes with lo_core.
   * - 8
     - The CI time and the phase noise bench do not fit.
     - Rates scaled from schematic rings give 60 to 190 minutes, and a 96 s ring_pn run holds at
       most 650 ns, too short for an FFT to resolve 1 MHz.
     - medium
     - Phase noise from the jitter of crossing times over 1 us, the lo trim code from two short
       runs, three settling and four measured cycles a code, faults counted at full cost, and the
       extracted runs timed at the first landing.
     - The timing report (``doc/timing.rst``), which records the CI time of every release. A clean
       clone of commit c536938 ran ``.ci/run`` in 848 s held to two cores (``taskset -c 0,1``),
       with the ring rows, the 40 ring_mc samples and the half_length_load fault, after the ring
       bench went from 53 to 12 s a run. ``make convergence`` holds the lengths and the largest
       step. ring_pn comes with the stretch benches.

Findings of the selector review
-------------------------------

When the ring and its trim bank had been built, the parts still to come were read again by a
reviewer who had no part in the plan. The three findings below changed the current budget, the
selector model, the placement of the banks and the CI budget.

.. list-table::
   :header-rows: 1
   :widths: 4 18 24 7 27 20

   * - #
     - fault
     - failing case
     - severity
     - fix
     - covered by
   * - 9
     - The selector can't hold the amplitude window on the current it was budgeted.
     - A square-driven node settles to I R tanh(T / 4 tau) in steady state. The stage 1 summing
       node (eight drains, eight neutralisers, the stage 2 gates, about 21 fF) at 16 kOhm and 25 uA
       a pair has tau1 near 0.33 ns, and a behavioural chain read 0.827 of I R at ff_hi against
       0.989 at ff_lo, 1.55 dB apart against a 1 dB window. Banks spread along the ring would add
       a gathering tree of about 34 fF.
     - high
     - The tool sizes the selector for the least current that holds amp_mv, predicted as the
       periodic peak of the whole chain, within 384 to 418 mV at every corner. The banks stand
       together beside the sign stage, fed by the phase bus. The window is never traded for
       current; if 3 mA can't be held, idd stays pending with the analysis.
     - As far as the cell goes. ``abelo size`` sizes phase_sel from the ring's drive, lo_bias's
       ibias_sel and the extracted wiring of its summing nodes, and refuses a request that can't
       hold the window (``tests/test_selector.py``:
       ``test_square_driven_node_peaks_at_tanh_of_a_quarter_period_over_tau``,
       ``test_amplitude_window_just_inside_and_just_past_each_end``,
       ``test_least_current_picked_from_unequal_candidates_in_both_orders``,
       ``test_a_current_below_the_least_is_refused_naming_the_figure_and_corner``). ``make
       selaccuracy`` holds the model's stage 1 and stage 2 amplitude and delay against ngspice on
       the schematic within 15 percent. The banks stand in one array beside the sign stage
       (phase_sel layout). sel_amp_window and sel_amp_spread on the extracted lo_core come with
       the whole block, and idd stands pending with the predicted shares (Phase selector,
       Current). The extracted ring_vco, lo_bias and phase_sel joined directly already miss the
       window at ss_lo and ff_lo, which the model held (Phase selector, Amplitude of the joined
       cells).
   * - 10
     - CI on two cores passes 60 minutes.
     - About 5 s plus 7 ms a time point a run, five lo runs of 90 to 135 s, ring_pn at 150 to 300 s
       a run, and no line for the faulty copies' layout, LVS and extraction.
     - medium
     - ring_pn over 250 ns, three settling and three measured cycles a code in the lo bench,
       every bench budgeted, and the two-core time measured at every issue.
     - The timing report (``doc/timing.rst``) records the two-core CI time of each issue. The
       selector's accuracy proof takes about 14 minutes on eight cores, so it is a make target and
       not a CI step.
   * - 11
     - The 16-code row has no mismatch budget.
     - Code phases are partial sums of the stage delays. At a step sigma of 0.93 degrees, 37
       percent of parts have a code beyond 2 degrees, and the lo bench runs corners only.
     - medium
     - Our own target: 99 percent of parts with every code within 2 degrees at tt after the
       selector's 0.5 degree residual.
     - ring_mc prints the worst code error of each sample and abelo predicts the yield (doc/mismatch.rst).
       The selector's residual pull is held under 0.5 degrees by the model (finding 5). The mismatch
       score of lo_core comes with the whole block.

Cases of the second review
--------------------------

These cases were found by reading the plan and the specification. Each held for the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 22 34 20 20

   * - #
     - case
     - why it holds for the plan
     - rule
     - state
   * - 1
     - Nothing checks that Q is 90 degrees from I, or on which side.
     - The lo bench takes each phase against code 0 of the same run. A generator that crosses
       lo_qp and lo_qn turns every Q phase by 180 degrees, code 0 included, and still passes LVS,
       sel_phase and the amplitude rows, while the mixer makes the wrong sideband. The plan also
       gives no table of sel_q and sign_q for each code, so a bench could drive sel_q equal to
       sel_i and put two conducting pairs on one ring node.
     - A table of sel and sign for I and Q at every code states that Q leads I by 90 degrees, and
       the lo bench reads every Q phase against code 0 of I within the same 2 degrees.
     - The table is built. ``abelo.selector.select_word`` gives sel_i, sign_i, sel_q and sign_q
       of every code, Q four ring steps ahead of I, and ``tests/test_selector.py``
       (``test_code_table``) holds it and the 90 degree lead. The load bench and the accuracy
       proof drive their codes from it, and the proof reads every Q phase against code 0 of I
       (Phase selector, Codes). The lo bench's reading of Q on the whole block comes with lo_core,
       and the rule stands in the pending row of sel_phase until then.
   * - 2
     - The trim rows pass on a ring without the phase bus.
     - The ring bench loads ring_vco with the selector's stage 1 input only, while the bus to the
       selector exists only in lo_core. About 15 fF of bus a node can take a 608 MHz span to
       413 MHz, and a little over 20 fF takes fmax below 500 MHz at a slow corner. The lo bench uses
       its own codes 0 and 15 only to choose the nearest code.
     - The ring bench carries the bus capacitance extracted from lo_core, and the lo bench fails
       when its own code 0 and code 15 frequencies miss the three trim limits.
     - The ring benches hold the extracted phase_sel, whose phase bus reaches every pair, and the
       ring model weighs its extracted ring inputs by the ring's wave (``benches/ring_circuit.sp``,
       ``abelo/ring.py``). With a 15 fF stand-in the span passed while phase_sel's bus missed it by
       4.6 MHz at ss_hi, 125 C, 1.62 V. The trim rows now pass at every corner and extreme. lo_core's
       bus and the lo bench's check of codes 0 and 15 come with lo_core.
   * - 3
     - A ring that just meets the step sigma row misses the 2 degree code limit in about one part
       in five.
     - Step errors add up along the ring. With eight stages whose sum is fixed at 180 degrees, a
       step sigma of 1 degree means 1.07 degrees a stage and 1.5 degrees four taps from code 0,
       where about 19 percent of parts pass 2 degrees. The lo bench runs five corners without
       mismatch.
     - A mismatch run of lo_core reads the phase error and amplitude of every code against the
       existing limits, and the tool sizes the ring and selector for the accumulated error. The
       ring bench prints code_err_deg, the worst code of the ring alone.
     - The ring's part is covered. ring_mc prints the worst code error of each sample
       (code_err_deg) at the trim code nearest 500 MHz. Over the 40 samples of the step_sigma row
       the worst was 0.830 degrees (median 0.428), and over the 500 samples of ``make mc500`` it was
       1.162 degrees (median 0.420), so every sample kept every code within the 1.5 degrees left
       after the selector's residual. abelo predicts the worst code error of a part from the same
       model as the step (median 0.452 degrees, code 4 the worst with a sigma of 0.353) and 99.99
       percent of parts within 1.5 degrees, against our target of 99 percent
       (``test_worst_code_error_against_the_40_samples``,
       ``test_yield_just_inside_and_just_past_the_target`` in ``tests/test_mismatch.py``). The
       whole block's code errors, selector included, come with lo_core, and the rule stands in the
       pending row of sel_phase until then.
