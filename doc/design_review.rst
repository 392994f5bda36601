=============================
Ormatch design review results
=============================

1 Method
========

The plan was reviewed before any design work by reviewers who had no part in
it and were given only the requirements and the plan. They worked concrete
cases through it and reported only faults that they could show, each with a
failing case. The plan was then fixed. A later change to the architecture
(the bias generator, the retiming buffer and divider as blocks of their own,
the PFD reset port and the DLL control direction) was given to one fresh
reviewer with the specification and the plan, and its findings A1 to A3 were
folded into the change before the blocks were designed.

The first-cut lane was then reviewed at a design review (findings L1 to L21),
a second review of the plan gave five cases (C1 to C5), and a fresh reviewer
worked cases through the amended plan (P1 to P5). After the corners, the logic
and the model were built, the amendments they made to the plan (loop latency
and gain, rate limiter, lock detector windows, code search, delay cell,
retiming buffer, front end) were given with the specification and the plan to
one fresh reviewer, whose findings are B1 to B7. The start-up wait and the
two search histograms (N1 to N9) and the polarity choice of the phase loop (Q1
to Q12) were each given to one fresh reviewer in the same way. Before the
window was drawn, a review of the landed receiver gave W1 to W11, and the
plan's answer to it was given to one fresh reviewer, whose findings are V1 to
V4. No requirement was eased.

2 Findings
==========

The table below lists every finding with its failing case, its severity, the
fix and the test or run that covers it. A covering test that belongs to a part
not built yet is named as not built, and the finding stays open until it is.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The error "first new sample less target" balances 100 ps before the
       target, so the pick sits 100 to 200 ps late and random jitter keeps
       4 sigma on the late side (about 3e-5 against 1e-12).
     - serious
     - A transition first seen at j counts (j - b - 1/2); the pick is always
       b + 2.
     - Lane bit recovery uses this rule (``ormatch/lane_measure.py``, tested
       in ``tests/test_lane_measure.py``), and so does the RTL. The logic bench
       case settled_pick_sweep puts the settled pick 13.4 ps from the eye
       centre with ISI and 2.0 ps with random jitter only, and the model bench
       prints its early and late margins apart.
   * - R2
     - Bits cut at fixed groups of four lose a bit when a crossing moves 100 to
       200 ps early.
     - serious
     - Each bit is searched from b - 2 to b + 2 over a widened word that keeps
       the last eight samples of the previous word.
     - The lane recovery and the RTL widen two words before they pick. The
       logic bench case crossings_moved moves 264 crossings by -300 to
       +300 ps with no error and no slip.
   * - R3
     - A current-starved delay under a linear DAC spreads its steps 5 to 30 ps,
       and the loop gain reaches 0.30 against a bound of 0.209.
     - serious
     - DAC_CAL measures the codes of every sample step; the loop works in
       sample steps; d counts the chain (6 words, bound 0.241).
     - The phase bench prints every code's delay, the largest and smallest
       step and the direction at each corner. The stability script
       (``make stability``) gives the bound, the bang-bang gain and the
       hunting at the steepest and flattest codes, and the model's jitter run
       parks the loop at both. The loop latency is now 5 words (bound 0.285)
       and K = 3/32.
   * - R4
     - A 1 UI range slips back and forth under 0.5 UIpp of jitter.
     - serious
     - The range is at least 1.6 UI, the code is centred before LOCKED, and
       the model counts a lost or repeated bit as an error.
     - The phase bench's range_ui at every corner. The model bench's jitter
       run from eight start phases counts slips and lost or repeated bits.
   * - R5
     - A slip or a DLL reset jumps the clock path and shortens one clk_word
       cycle to 5.6 ns.
     - serious
     - A slip is a ramp of at most 100 ps a period with the loop frozen;
       dll_rst moves the chain at most 50 ps a period; the flow is closed at
       6.0 ns.
     - The logic bench checks every phase_code update (at most 2 codes,
       67.1 ps seen). ``make dll-slip`` at ss (commit 3b6eba8) moves c0 one UI
       earlier in eight updates of 100 ps and then holds dll_rst for four
       periods. The shortest clk_word period is 6.271 ns, but a1 missed its
       data in 5 of 41 retimed words (design failures, Flop, retiming buffer
       and lock detector, entry 6). At ff (commit 8e73a94) the shortest
       clk_word period is 6.260 ns and every word is kept, with 1.5 ps of hold
       left on a1.
   * - R6
     - The word-boundary step takes the whole span error, with 33 to 39 ps
       sigma at 4 % cell sigma.
     - serious
     - The sixteen steps include the boundary gap; cells are sized for 1.5 %
       sigma and matched to 1 % by equal loads.
     - The steps bench prints the boundary gap among its sixteen steps, at
       every corner and in the eight fixed-seed samples. Its measurement test
       reports about 400 ps for synthetic taps with a 3.0 ns span
       (``tests/test_steps.py``).
   * - R7
     - The DLL start window is narrower than the kit's spread, and a 1 T or
       3 T lock reads as locked.
     - serious
     - The start point is defined by iref (1.2 T to 1.8 T, row dll_start);
       the lock detector also needs c4 half a period after c0.
     - The dll bench prints start_periods at every corner. ``make dll-lock``
       is written but not run (about 1e5 CPU s a corner, pending
       dll_lock_transient).
   * - R8
     - DLL lock transients in every bench blow the CPU budget.
     - serious
     - Two to four short runs with vctl held find the lock point by secant
       steps, every run starts the closed DLL there from the same netlist,
       and the full transient is a make target.
     - Every bench prints cpu_s; the wall time of one whole check on this
       machine is recorded in the README.
   * - R9
     - An idle or nearly closed line passes training.
     - serious
     - A histogram needs 1000 transitions, spread is a fraction of the count,
       no qualifying code raises EYE_FAIL, and loss of transitions restarts.
     - Logic bench cases dead_input_cal_fail, idle_line_never_locks,
       data_removed_restarts and closed_eye_eye_fail.
   * - R10
     - The search histogram cannot tell codes apart when every spread is under
       one step.
     - minor
     - Each histogram is taken at four quarter-step phase offsets.
     - Logic bench case tighter_of_two_codes, and the model case with two
       codes 50 ps apart with the channel's own spread included
       (``tests/test_model_cases.py``).
   * - R11
     - The APB on a recovered clock cannot serve an SoC master, and word races
       its capture edge.
     - minor
     - The APB runs on pclk with synchronisers; the flow constrains the inputs
       from the retimer's clock-to-q.
     - Logic bench case apb_unrelated_pclk. The flow's hold slack is not
       built yet.
   * - R12
     - The sign of the DAC is not tied down.
     - minor
     - DAC_CAL records the direction.
     - The phase bench prints the direction. Logic bench cases
       dac_reversed_locks and dac_cal_both_directions.
   * - R13
     - Power-up needs clocks that only a released DLL gives.
     - minor
     - rst_n asserts dll_rst at once; the start point is reached without a
       clock.
     - dll_cp's reset path needs no clock. The reset test checks dll_rst
       during reset without a clock (dll_rst_async = 1). In
       ``make dll-startup-slow`` at ff the pump alone, with no clock, takes
       vctl from the slow rail to 0.283 V in 2 us, 1.56 mV a period.
   * - R14
     - 60 ps of setup plus hold does not fit a 20 ps side, and a 200 ps lock
       window leaves the boundary gap 100 ps off.
     - minor
     - Setup plus hold at most 50 ps; dll_lock within 50 ps.
     - The flop bench prints setup, hold and clock to q of each polarity
       (aperture 38.7 / 35.9 / 26.1 ps at ss / tt / ff), and the model bench
       measures the aperture for the model. The lock bench gives the acquire
       window, 43.2 / 41.2 / 44.0 ps early and 38.9 / 41.8 / 38.9 ps late
       at ss / tt / ff, split at tt and ff (pending dll_lock_window).
   * - A1
     - With only a lower bound on the delay at vctl = vdd, the slow end reaches
       5.8 T at ff; a rate-limited reset then leaves the chain at 2.17 T after
       the 2 us hold, and the loop locks at 3 T.
     - serious
     - The subtraction in dll_bias is capped at a fixed fraction of the start
       current (the delay at vctl = vdd is at most 2.5 D0), and dll_cp gets
       its own 20 uA from bias_gen.
     - The dll bench prints the slow end at every corner, and
       ``make dll-startup`` runs 14 periods from the start point at ss and ff.
       ``make dll-startup-slow`` at ff (commit f916e47) brings vctl from vdd
       to 0.283 V in the 2 us of dll_rst, so the chain is at 1.318 T at
       release and the first comparisons only lengthen it. The first periods
       at the rail move the chain by up to 123 ps a period (design failures,
       Delay cell and DLL, second pass, entry 13).
   * - A2
     - The slow end at vctl = vdd leaves the up source of dll_cp in triode at
       the lock point (ss, -40 C), with an 80 ps static offset.
     - serious
     - At least 2.2 T at vctl = vdd - 0.3 V at ss; the locked vctl lies
       between 0.3 V and vdd - 0.3 V at every corner; up and dn match within
       10 % over that band.
     - The dll bench prints lock_vctl at every corner (0.580 to 0.626 V).
       ``make pump-offset`` gives the net charge of equal up and dn pulses
       over 0.3 V to vdd - 0.3 V at tt, ss and ff, with up over dn between
       0.956 and 1.073 (Ormatch design failures, Delay cell and DLL,
       second pass, entry 9).
   * - A3
     - One small diode sets every bias, about 6 % sigma on the DLL current, so
       a 1 sigma part misses the start window and a 2.3 sigma part locks at
       3 T.
     - serious
     - Large long-L devices in the reference path and a separate replica for
       vbn; 3 sigma of mismatch inside the start window.
     - ``make dll-mismatch`` ran 20 fixed seeds (1 to 20) at ss and ff, not
       the 50 asked for. ss gave 1.693 to 1.740 T (sigma 0.67 %) and ff 1.216
       to 1.318 T (sigma 1.98 %), so three sigma at ff reaches 1.182 T,
       outside the window (design failures, Delay cell and DLL, second pass,
       entry 14).

3 Review of the first-cut lane
==============================

The table below lists the findings of the review of the first-cut lane with the test or run that covers each.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - The first-cut delay cell's delay is not set by its current: about
       205 of 226 ps of a half cell is fixed at ss, so the start point
       spreads from 1.265 T at ff to 2.26 T at ss.
     - serious
     - An nmos-ramp cell with an unstarved precharge and a NAND latch, and
       a replica bias in strong inversion whose start current is flat over
       corners (dll_start, attempt 3).
     - dll bench: start point 1.404 / 1.690 / 1.239 T, slow end 2.956 /
       2.743 / 3.003 T, fixed and current-set parts printed (fixed part 57
       % at ss, above the quarter aimed at).
   * - L2
     - rt_buf is 270 ps at ss, 100 fF of clk_rt wire adds 77 ps, and the
       retimer hold of stages 1 and 9 falls to about -47 ps.
     - serious
     - A four-stage rt_buf sized for the rising edge, with its own clk_rt
       wire estimate (Metal4 spine, 51 fF and 32 ohm).
     - flop bench: least retimer setup and hold slack 212.7 / 141.1, 210.2
       / 127.0 and 217.1 / 95.4 ps at ss, tt and ff. The steps bench prints
       the retimer slack in the whole sampler.
   * - L3
     - The TSPC aperture at ss is 60 to 85 ps against 50 ps and lopsided
       between data polarities.
     - serious
     - tspc_flop resized for balanced polarities.
     - flop bench: aperture 38.7 / 35.9 / 26.1 ps and clock to q at most
       139.3 / 103.7 / 82.2 ps at ss / tt / ff.
   * - L4
     - The steps bench measures a chain still 200 to 300 ps off lock at ff,
       and vbn and vbp carry 13.7 mV of ripple.
     - serious
     - vctl held through the fill by a switch, at most eight settling
       periods, measurement from the first period with ``|c16 - c0|`` within
       5 ps; cap_cmim on vbn and vbp.
     - steps bench: c16_error_ps, vbn and vbp ripple and the gap per
       direction. The lock search now runs the closed loop's own netlist with
       PRBS7 data, and in the whole check of commit 7ccd128 every corner and
       all eight tt samples settle at the first comparison (c16_error 2.09 /
       0.18 / 0.56 ps at tt / ss / ff) and meet the step rows.
   * - L5
     - Clock cells 4, 9 and 16 carry loads their neighbours lack, and the
       dummies carry no Miller charge.
     - moderate
     - Dummies as inverters that swing, rt_buf, PFD and lock input copies
       mirrored on every tap, equal PFD input loads.
     - dll bench cell match -0.13 / 0.93 / -0.49 %; steps bench steps 194.2
       to 205.3 ps at tt and ff.
   * - L6
     - dll_lock's window leaves no margin over the pump's residue and drops
       during every slip.
     - serious
     - Acquire and hold windows (hysteresis); the logic ignores dll_lock in
       a slip and restarts only after 16 words of loss.
     - lock bench (make lock-bench): hold window 296 to 605 ps, no drop
       through two 16-period ramps at ss and ff, no lock at 1, 3 or 4 T;
       the acquire window is at most 44.0 ps at ss, tt and ff, split at
       tt and ff (pending dll_lock_window). Logic bench case
       dll_lock_drop_in_slip.
   * - L7
     - The dll bench has no PFD, lock or rt_buf loads and no bench runs
       dll_rst and the PFD enable.
     - moderate
     - The dll bench runs on the sampler's loads, and a start-up deck runs
       dll_rst, the enable and the first comparisons.
     - dll bench; make dll-startup at ss and ff (largest chain change 32 ps
       in a period).
   * - L8
     - The flattest CTLE code at ss is the top code and still 1.5 dB short.
     - serious
     - 490 ohm degeneration and 0.34 pF bank units.
     - ctle deck at ss (boost 1.577 / 16.891 dB); the lane's code rule
       finds code 3 flattest at every corner, with four codes above it.
   * - L9
     - The input common mode settles in about 1.7 ms after power-up.
     - serious
     - A start-up regulator on the centre tap.
     - make vcm-startup: vcm 13.65 mV from its final value 5 us after
       power-up at ss. The pads still settle with about 10 us (pending
       pad_common_mode).
   * - L10
     - phase_delay leaves 2 % margin on the range at ff and 0.65 % on the
       largest step at ss, without wire, mismatch or iref tolerance.
     - serious
     - Gate-capacitance ramp loads with wire estimates and a DAC offset of
       125 units.
     - phase bench with iref 5 % low and high: range 1.7449 UI at ff (iref
       high), largest step 35.83 ps at ss (iref low).
   * - L11
     - The phase bench reads each code before the bias settles.
     - moderate
     - Each anchor code from its own operating point with the clock
       running, the fifth period read and the first printed apart.
     - phase bench; make phase-settling and make phase-check.
   * - L12
     - The clock path moves about 2.5 ps per mV of vdd, and no supply term
       is in the timing budget.
     - moderate
     - Measured; below the 3.25 ps/mV that would take half the margin with
       10 mVpp, so no change.
     - make supply-sensitivity: -2.09 ps/mV at tt, code 32 (about 21 ps for
       10 mVpp).
   * - L13
     - CTLE and limiter offset about 18 mV at 3 sigma against the 80 mVppd
       eye.
     - moderate
     - An offset loop in the limiter (1.6 us).
     - make offset-mismatch, 30 seeds at tt: 4.99 mV at 3 sigma (29 mV
       before).
   * - L14
     - The phase bench feeds the DAC from an ideal source, and the dll
       bench falls back to one when bias_gen is missing.
     - moderate
     - Both feed the bias through bias_gen; the dll bench fails with a
       message without it.
     - phase and dll benches; tests/test_chain.py refuses a netlist without
       bias_gen.
   * - L15
     - The pending row step_* also covers the rows that pass.
     - minor
     - Pending rows by name.
     - signoff/pending.
   * - L16
     - Two mutations of the margin measure pass every test, and several
       measures are untested.
     - moderate
     - Cases with the nearest crossing after the clock and the worst stage
       in either order, and tests of the read, tie-break, guard and code
       rule.
     - tests/test_lane_measure.py and tests/test_lane.py; each mutation
       fails a test (applied by hand and reverted).
   * - L17
     - Figures name no commit, and review runs not built are missing from
       the pending list.
     - minor
     - Each figure names its run; unbuilt runs are pending rows.
     - README results table; signoff/pending.
   * - L18
     - make check passes with no configuration, and the Python packages are
       unpinned.
     - minor
     - A guard in the Makefile and pinned requirements.
     - make check with an empty signoff/ fails; requirements.txt.
   * - L19
     - The lane costs about 17 CPU s a bit and the whole check about 13,000
       CPU s with most of it unbuilt.
     - serious
     - PWL driver (no XSPICE device), source stepping for the operating
       point, a shorter run plan.
     - The lane deck takes 763 to 854 CPU s a corner, and make check
       prints every run's CPU s and their total. The whole check of commit
       b2e1b4b printed 11,603 CPU s, 3 % under the budget; that of commit
       7ccd128 printed 16,823 CPU s on another machine of the same kind.
   * - L20
     - The dll bench exits 1 after printing a missed figure.
     - minor
     - Benches print their figures and exit 0 when a figure misses.
     - dll, steps and lane benches.
   * - L21
     - make lane ends with an error because margin_agreement has no value.
     - minor
     - The lane bench now prints margin_error_pct.
     - make lane at tt.

4 Second review of the plan
===========================

The five cases of the second review of the plan are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - Every slip makes dll_lock drop and restarts a working link.
     - serious
     - dll_lock ignored during a slip and 32 words after it; restart only
       after 16 words of loss; detector hysteresis.
     - Logic bench case dll_lock_drop_in_slip (83 words low in a slip, no
       restart); lock bench slip case.
   * - C2
     - Phase code jumps outside a slip shorten clk_word below the flow's
       period.
     - serious
     - Every update passes the rate limiter (at most 2 codes), the DAC
       sweep and restarts included.
     - Every logic bench case checks each update (largest 67.1 ps, shortest
       word about 6.33 ns). make dll-slip runs the sampler through eight
       100 ps updates: the shortest clk_word is 6.271 ns at ss; with the
       first retimer clock, flop a1 missed its data in 5 of 41 words there,
       and on the tap-centred clock no word of 56 is lost at tt, ss or ff
       (finding K4).
   * - C3
     - EYE_FAIL has no eye criterion, so a closed eye is accepted.
     - serious
     - Codes rejected on the extent of the merged histogram.
     - Logic bench case closed_eye_eye_fail.
   * - C4
     - The frozen hunting loop lets a poor code score better than a good
       one.
     - moderate
     - Four offset histograms merged into 50 ps bins and ranked by extent
       about their own spread.
     - Logic bench cases bimodal_beats_broad and tighter_of_two_codes.
   * - C5
     - A slip during a run of equal bits shifts the data by one bit without
       a flag.
     - serious
     - The boundary index and bit count follow the commanded ramp;
       transitions correct by one sample.
     - Logic bench cases slip_low_end_7_bit_runs and
       slip_high_end_48_equal_bits (one bit gained or lost, no wrong bit).

5 Review of the amended plan
============================

The findings on the amended plan are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - P1
     - The bang-bang detector makes K = 1/8 an effective gain of 0.5
       against 0.241.
     - serious
     - d = 5 words, K = 3/32, slew 9.4 ps a word; PHASE_LOCK exits on a
       256-word mean; LOCKED entered within 0.25 UI of centre.
     - Logic bench cases training_to_locked and jitter_tracking; stability
       script.
   * - P2
     - Ranking by rms can take a broad closed eye over a bimodal open one.
     - serious
     - Rank and reject on the extent of the merged histogram.
     - Logic bench case bimodal_beats_broad, and the model case with the
       channel's own spread included (``tests/test_model_cases.py``).
   * - P3
     - The boundary index follows a slip one loop latency late.
     - moderate
     - The index follows the commanded ramp after the forward path (2 words
       here).
     - Logic bench slip cases.
   * - P4
     - One 200 ps change per word leaves the retimer about 20 ps.
     - moderate
     - At most 2 codes an update, the loop closed during the slip with the
       ramp fed forward.
     - Logic bench cases check every update. In the sampler deck
       (``make dll-slip``) at ss, updates of 100 ps exceed the 69.5 ps hold
       of a1, which missed its data in 5 of 41 words, and at ff 1.5 ps of that
       hold is left (design failures, Flop, retiming buffer and lock
       detector, entry 6).
   * - P5
     - The CPU budget did not start from measured costs.
     - moderate
     - Budgets per bench from measured costs.
     - make check prints every run's CPU s and the total: 11,603 CPU s in
       the whole check of commit b2e1b4b, under the 12,000 budget.

6 Review of the amendments
==========================

The findings on the amendments made while the corners, the logic and the model were built are listed below. They were worked by hand and by a short iteration of the loop equation, and are estimates where so marked.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - B1
     - Hunting plus tracking reaches 96 to 119 ps in the relay limit
       against the 100 ps loop term (hand and a short loop iteration).
     - moderate
     - Remove a word of latency, or count the DAC step in the loop term.
     - Logic bench case jitter_tracking, which requires the worst of two
       codes and three table gains 10 ps inside the loop term: 77.3 ps at
       the trained code and 91.8 ps worst, a listed miss (pending
       loop_error). A word less latency, K = 1/8, K = 7/64 and a rate path
       were tried and none held the worst under 90 ps over several link
       seeds (design failures, logic, entry 9).
   * - B2
     - The NAND latch gives every tap a rise and fall skew of one gate
       delay, up to about 85 ps at ss.
     - moderate
     - Equal gate counts for both edges, or a budget term.
     - The chain's dll bench shows the falling tap one NAND delay (about 40
       to 60 ps) late, and the model carries 85.2 ps at tt and 67.4 ps at ff
       from the locked chain. The CTLE search histograms rising and falling
       transitions apart (design failures, logic, entry 10). The loop's
       detector has no gain across the gap, which doubles the pick error
       (design failures, model, entry 10). Not fixed (pending
       polarity_skew).
   * - B3
     - The pads' common mode cannot settle in 5 us: its time constant is at
       least 10 us through the board coupling.
     - moderate
     - State the time constant and hold training until the common mode
       settles.
     - make vcm-startup shows the pads 260 mV low at 5 us and 140 mV low at
       12 us at ss, a time constant of 11.3 us. The STARTUP register holds
       calibration for 34.4 us after rst_n (logic bench case
       common_mode_wait). The settling to 20 mV by then is extrapolated,
       not simulated.
   * - B4
     - The boundary index leads the data by one to two words in a slip.
     - minor
     - Derive the index delay from the RTL's register count.
     - Wrong for this RTL (the word reaches the finder two words after
       phase_code); a residual bias was found and cut. Case
       slip_exact_table leaves -7.7 / -4.4 ps against 5 ps, a listed miss
       (pending logic_slip_exact). Feeding the index a word earlier moved
       the two shifts in opposite directions (+1.8 / -16.6 ps at K = 7/64),
       so about -6 ps is common to both slips and no index delay removes
       it (design failures, logic, entry 5).
   * - B5
     - If the later bit owned the shared sample, DAC_CAL would step the
       wrong way.
     - minor
     - The earlier bit owns it.
     - Logic bench case dac_cal_both_directions (fails on a copy where the
       later bit owns it).
   * - B6
     - A trim at 1/64 hides exactly one PRBS7 pattern on each side of a
       histogram.
     - minor
     - Trim at 1/256.
     - Logic bench case one_pattern_outlier (fails on a copy with the 1/64
       trim).
   * - B7
     - The lane's 1500 s budget is below the 2159 s that 127 bits cost.
     - minor
     - Cut the lane's cost.
     - The lane deck takes 763 to 854 CPU s a corner after the CPU cuts
       (whole check of commit b2e1b4b).

7 Review of the start-up wait and the two search histograms
============================================================

Two later amendments to the logic, the common-mode wait before calibration
(M1, register STARTUP) and the search histograms kept apart for the two
transition polarities (M2), were given with the specification and the plan to
one fresh reviewer, whose findings are N1 to N9. The reviewer read only those
documents and ran nothing, and marked its own estimates as such.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - N1
     - The 10 us of the wait is the differential time constant; a centre
       tap on an rppd divider of 300 to 600 ohm would give 70 to 130 us
       (reviewer's estimate), so no fixed wait fits the lock time row.
     - serious
     - Take the time constant from the real centre-tap impedance at every
       corner, or add a fast-charge path.
     - The centre tap is held by the start-up regulator of rx_term, not by
       a divider, so its impedance is low. make vcm-startup (ss, commit
       a4a154a) gives 11.3 us from two points of the whole pad, termination
       and regulator. The other corners are not run (pending
       pad_common_mode).
   * - N2
     - The reset value of the wait is not derived from the common-mode
       error that calibration and the search tolerate.
     - moderate
     - Measure the CTLE's common-mode tolerance and set the wait from the
       worst corner's time constant.
     - Not done (pending pad_common_mode).
   * - N3
     - No bench shows that the wait is long enough; a whole transistor
       start-up of 34.4 us would cost about 7e5 CPU s (reviewer's estimate).
     - moderate
     - A reduced start-up target of pads, termination and CTLE at every
       corner, and a common-mode offset input to the model.
     - Not built (pending pad_common_mode).
   * - N4
     - A restart on loss of transitions does not wait again, so a re-plugged
       cable calibrates through the same transient.
     - minor
     - Wait again on a restart from loss of transitions.
     - A loss of transitions while LOCKED starts the wait again; a CTRL
       restart and a loss of dll_lock do not. Logic bench case
       wait_after_losses (1283 words from the loss to DAC_CAL with a wait
       of 1280).
   * - N5
     - The plan does not say what a loss of dll_lock during the wait does
       while the DLL time-out is stopped.
     - minor
     - Restart the time-out and the steady count on loss of dll_lock.
     - The RTL already did so. Logic bench case wait_after_losses drops
       dll_lock for 10 words 76 words before the wait ends; DAC_CAL
       follows 256 steady words after the drop, with no DLL try spent.
   * - N6
     - The skew adds the same amount to every code's merged extent, and the
       summed variance ranks codes as the old rms did, so the same code can
       be picked again when extents tie.
     - serious
     - Rerun the failing case without the skew before adopting the change.
     - Run on the saved tt parameters (RTL on the model, commit 9602047):
       merged extents 12/7/4/4/4/4/5/6 bins over codes 0 to 7 tie at codes
       2 to 5, the per-polarity extents 12/5/3/2/2/2/2/3 do not, and the
       trained code moves from 2 to 4. Logic bench case
       skewed_falling_edges fails on the RTL before the change and passes
       after it (design failures, logic, entry 10).
   * - N7
     - The per-polarity extent leaves out the skew that the sampler sees, so
       EYE_FAIL passes a code whose merged extent exceeds 400 ps less one
       bin.
     - moderate
     - Keep the EYE_FAIL test on the merged extent, or on the larger
       per-polarity extent plus the gap between the polarity means.
     - Not done (pending search_eye_fail).
   * - N8
     - The skew has no term in the timing budget, and the bang-bang
       detector's gain at lock falls to about 0.4 at 85 ps of skew
       (reviewer's estimate).
     - moderate
     - A budget term, the detector gain from the two histograms, or equal
       gate counts in the delay cell.
     - The datasheet's timing budget carries the term. The loop now
       tracks the falling transitions alone when the search finds the gap
       at 100 ps or more (section 8). The cell is unchanged (pending
       polarity_skew).
   * - N9
     - The CTLE register's spread of each code is undefined with two
       histograms.
     - minor
     - Define the figure that the register reports.
     - The spread is the larger extent of the two polarities in 100 ps,
       rounded up, and 7 for a code with too few transitions or an extent
       over 650 ps (RTL; the register table stands on pending datasheet).

8 Review of the polarity choice of the phase loop
=================================================

The amendment M3 makes the loop track the falling transitions alone when the
search finds the falling mean of the picked code 100 ps or more after the
rising one (PHASE bit 11), because across that gap a loop on both polarities
has no gain. It was given with the specification and the plan to one fresh
reviewer, whose findings are Q1 to Q12. The reviewer read only those
documents, ran no simulation, and marked its own estimates as such. The CTRL
bit of Q3 was added after the review.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - Q1
     - With one polarity the pick sits half the gap late of the merged eye
       centre, so the late side loses the whole gap (156 ps at ss), and a
       linear sum of the budget terms is about 90 ps short there (reviewer's
       estimate).
     - serious
     - Budget rows for the gap; a smaller gap in the cells; or the ss margin
       shown with mismatch and supply.
     - The datasheet's budget carries the gap on the late side. The
       linear budget is over at ss and tt; the model's estimate, which
       adds the terms as distributions, meets the row. The cell is
       unchanged and the mismatch run of the model is not built (pending
       polarity_skew).
   * - Q2
     - DAC_CAL on both polarities could step anywhere on a 50 % plateau as
       wide as the gap.
     - serious
     - Calibrate on one polarity or at a 25 % point.
     - The step is taken when the mean error passes 0.75 sample, which
       happens when one cluster crosses a sample, not on a plateau. Case
       dac_cal_both_directions on the ss parameters (RTL on the model,
       scratch run) gave table steps within one code of the law's, and
       two codes off in one step.
   * - Q3
     - After rst_n the CTLE override skips the search and leaves the loop
       on both polarities, which is the failing case at ss.
     - serious
     - A CTRL field with the override, or a measurement of the picked
       code.
     - CTRL bit 8 sets the polarity under the override. Logic bench case
       override_sets_polarity.
   * - Q4
     - The 100 ps threshold is not justified, the 50 ps bins quantise the
       means, and the choice can flip near it.
     - serious
     - Always track one polarity, or set the threshold at the measured
       crossover.
     - Python jitter runs on the ss parameters with both polarities forced
       gave -63.2 at a cell skew of 90 ps and -2.37 at 100 ps, and on the
       tt parameters -72.7 at 85 ps; one polarity gave -39.8 to -112.7 over
       0 to 112.4 ps. So both modes meet the row within about 30 ps of the
       threshold and a flip there is harmless. One polarity everywhere was
       not taken, because case crossings_moved fails with it on the nominal
       parameters.
   * - Q5
     - A gap that grows after training (temperature, supply) leaves the
       loop on both polarities.
     - moderate
     - Always one polarity, or a periodic check in LOCKED.
     - Not done; no bench gives the gap over temperature (pending
       polarity_skew).
   * - Q6
     - EYE_FAIL and the ranking still assume a centred pick.
     - moderate
     - Rank and test on the worse side with one polarity.
     - Not done (pending search_eye_fail).
   * - Q7
     - The transistor margin and the model's inputs may leave out the
       flop's polarity skew.
     - moderate
     - Margins per polarity at the flop threshold, both skews from block
       benches.
     - The model takes the cell skew from the locked chain and the flop's
       windows per polarity from the flop deck of the same corner. Margins
       per polarity in the lane are not printed.
   * - Q8
     - The loop error with one polarity is given against the falling
       cluster, and hunting plus tracking reach about 105 ps.
     - moderate
     - Quote both modes against one reference and revise the loop term.
     - Cases wide_polarity_gap and override_sets_polarity print 98.8 and
       105.4 ps peak about the settled pick (pending loop_error).
   * - Q9
     - A negative gap never selects one polarity.
     - minor
     - Compare the size of the gap and track the later polarity.
     - Not done. The latch of the delay cell makes the falling edges the
       later ones at every corner.
   * - Q10
     - The mode during the search, after EYE_FAIL and after a restart is
       undefined.
     - minor
     - Define it.
     - The search runs in the current mode, EYE_FAIL and restarts leave it,
       and only rst_n, CTLE_PICK and the override change it (RTL).
   * - Q11
     - The PHASE layout is not given, the gap cannot be read, and a Q4 mean
       needs a divider.
     - minor
     - Give the fields, add a gap field, compare by cross-multiplication.
     - The means come from the histogram's own serial divider. The
       register layout stands on pending datasheet; no gap field.
   * - Q12
     - The gap differs from tap to tap with mismatch.
     - minor
     - Count the spread in the step-error row.
     - Not done (pending polarity_skew).


9 Review of the corners
=======================

A design review of the receiver after the logic, the model and the corners
read the netlists, benches and waveforms and ran short decks of its own. Its
findings K1 to K12 on the sampler, the lane, the channel and the model, and
K22 on the CPU of the whole check, are listed below with the fix and the run
that covers each, and so are the logic findings K17 to K21, which the logic's
flow answers. K13 to K16 belong to training under jitter, which is not built
yet. A
repair that is not met is marked so, with its best figure and its pending
row. Figures are from the schematic and from the whole check of commit
99fd4a4 unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - K1
     - Every data tap's falling edge reached the flop 82 to 87 ps after its
       rising edge at tt, because the p output falls one NAND delay after
       the n output rises, and the loop could track one polarity only.
     - serious
     - A tap cell: the delay cell with a lightly loaded replica of its own
       NAND latch on the same ramps and an inverter on each replica output,
       with the flop's D and clock on the tap outputs, so that both tap
       edges follow a ramp crossing.
     - dll bench fall_rise_gap_ps: -5.93 / -9.74 / -2.02 ps (tt / ss / ff)
       with a spread of 2.81 / 2.65 / 3.71 ps over the sixteen taps; the
       search tracks both polarities at every corner (model bench
       loop_falling_only 0). The gap with mismatch is measured over eight
       seeds (steps bench, commit c0c2ad7) and misses (pending
       tap_mismatch). On four extracted windows of the crossed layout
       (commit 49368e5) the dll bench reads a decision gap of -23.39 /
       -45.70 / -14.50 ps on the worst tap with a spread of 7.21 / 4.07 /
       4.08 ps (tree of commit 49fc621); it no longer grows along the chain,
       and its offset stays outside 20 ps at tt and ss (pending decision_gap
       and window_gap).
   * - K2
     - The flop's clock input loaded the clock chain by its D, 3.96 ps a
       tap.
     - serious
     - The chain sees the tap cell's replica gates only.
     - dll bench clock_cell_d_load_ps: 4.1e-5 / -3.5e-5 / -5.2e-4 ps. The
       clock tap's own edge at the flop pin still moves by -3.08 / -4.00 /
       -2.83 ps with D (review T6, pending tap_mismatch).
   * - K3
     - The wander figure was mostly the start transient.
     - moderate
     - The steps bench reads c16 - c0 from three periods after the start and
       prints its peak to peak and count; make chain-wander holds vctl over a
       full PRBS7.
     - Steps bench c16_wander_ps (20.66 / 12.79 / 24.40 ps over four
       comparisons); make chain-wander at tt read 47.40 ps peak to peak with
       the tap cells (commit 354c71e) against 48.0 ps before, so the D load
       was not its source. On four extracted windows with the vbn
       decoupling it reads 21.97 / 6.48 / 36.62 ps at tt / ss / ff (pending chain_wander).
   * - K4
     - clk_rt sat about 120 ps late in the retimer window, so a -100 ps
       update took bank A's hold below zero at ss.
     - serious
     - clk_rt from the cmid3 tap through a faster rt_buf, so that it carries
       the tap latency of the stage flops, hold delays between banks A and
       A2, and a slip deck that checks every word against the PRBS7.
     - Steps bench retimer_setup_ps / retimer_hold_ps over all 24 retimer
       flops: 199.6 / 168.6, 205.5 / 184.8, 180.3 / 158.1 ps. make dll-slip
       lost or repeated no word of 56 at any corner, least setup / hold
       through the slips 82.8 / 62.5 ps (tt), 99.5 / 75.1 ps (ss) and
       66.4 / 62.2 ps (ff), commits 5ff4df4 and d94bb45. On four extracted
       windows see E6.
   * - K5
     - Setup plus hold 31.9 ps at tt against a 25 ps budget term, with MN3
       at 24 mV of threshold sigma and no mismatch run.
     - moderate
     - MN3 0.4 um by 0.6 um (8.0 mV) and a 20-seed run.
     - make flop-mismatch: 26.72 ps mean and 31.60 ps at mean plus three
       sigma over 20 seeds at tt (commit f256715); flop bench 25.2 / 49.4 /
       19.9 ps nominal, so ss stays over the 25 ps term (pending
       flop_aperture).
   * - K6
     - No resistance on vbn, the chain supply or the long clock wires.
     - moderate
     - Estimates in the sampler deck.
     - spice/sampler.spice: chain supply straps and decoupling, the vbn line,
       the sense line of dll_bias, the hops between windows, the cmid3 to
       rt_buf wire and the clk_rt spines, each with its reason. The drawn
       window is extracted for capacitance only, so these stay.
   * - K7
     - The start point's three sigma at ff reached 1.182 T, read on the
       first edge.
     - moderate
     - Read on a settled edge, 50 seeds, spread by block.
     - make dll-mismatch reads the mean of edges 3 to 5 over 50 seeds
       (commit 5ff4df4): ss mean plus three sigma 1.7201 T, ff mean less
       three sigma 1.3116 T. On four extracted windows with 39 units of
       start current see E6. The run by block is not run (pending
       dll_mismatch).
   * - K8
     - The model and the lane picked their own boundaries, so a model a
       whole sample off still agreed.
     - serious
     - Both sides take the lane's picks on the same stages with the trained
       boundary; signed early and late distances; no chain scale.
     - tests/test_model_compare.py (a model 200 ps off fails); the lane
       bench prints the trained, lane and model boundaries and fails when
       they differ.
   * - K9
     - The RTL never saw a transistor word.
     - moderate
     - The lane's 32 words are replayed into the RTL behind a seam of model
       words, with the trained state, and the RTL's PRBS7 checker counts the
       errors and bits.
     - tests/test_lane_replay.py (one wrong bit at each end of the lane
       words counts two errors); lane bench prbs_errors and prbs_bits.
   * - K10
     - host15 was a 100 ohm line only near 625 MHz.
     - moderate
     - Channels sized by length as a board trace, a connector and a cable.
     - Channel bench z_deviation_pct 6.69 % (53.35 / 50.00 / 49.59 ohm at
       50 MHz / 625 MHz / 3 GHz), 15.25 dB; the CTLE bank was re-centred on
       it (0.305 pF units, flattest code 3 at every corner) and every lane
       and model row is met on it.
   * - K11
     - Model and lane compared different bits, and dll_lock was not read.
     - minor
     - The same bits on both sides; the lane reads from 29.6 ns and fails if
       dll_lock drops over the compared words.
     - Lane bench dll_lock_min_v.
   * - K12
     - Eye width at one threshold.
     - minor
     - Width at 0 V and with an 80 mV inner opening; the edges are 0 to
       100 %.
     - Lane bench eye_width_ui and eye_width_80mv_ui.
   * - K17
     - An elastic overflow while LOCKED was silent: with 200 ppm after lock,
       20 bits were lost with the flag set and the state still LOCKED.
     - moderate
     - An overflow is a one-word pulse that sets STATUS bit 12, held until a
       one is written to it, and takes LOCKED back to PHASE_LOCK with the
       table and the CTLE code kept. The buffer gives no byte in a word that
       holds fewer than 8 bits, so it has no underflow. The datasheet states
       that both ends share one reference.
     - Logic case overflow_restarts_phase_lock (logic bench at tt, RTL on the
       model): two overflows with 200 ppm held, each followed by PHASE_LOCK
       and LOCKED 619 words later, the bit set and cleared by a write of one.
   * - K18
     - The logic missed setup at the slow corner, the three worst paths
       inside the phase loop.
     - serious
     - Without a register added to the loop (d stays 5): the gain code and
       the error signs registered in the finder, the carried mask as a
       prefix tree, the table's entries next to the last step and at both
       range ends read a word ahead, the slip ends judged on the sign of one
       sum, the ramp and its remainder formed for each step at once. No
       multicycle beyond the word enable is claimed.
     - Flow bench on commit 7e828cc (routed logic, 6_final.odb reloaded one
       corner at a time): setup -0.398 ns at the slow corner, from
       loop.table_loop_phase[7] to loop.phase_code[2], and +1.214 ns at the
       fast corner; seven attempts in Ormatch design failures, Logic entry
       14 (pending setup_slow).
   * - K19
     - The clk_rt and clk_word trees of the logic were 1.3 ns apart, and the
       delay cells that fixed hold on the word broke setup on the crossing.
     - serious
     - One clock with an enable: every register outside the APB side on
       clk_rt, clk_word a sampled input whose edge detector gives the word
       enable, the word paths a multicycle of two between registers that
       load only under it.
     - Flow bench on commit 7e828cc: one clk_rt tree, skew 0.304 / 0.146 ns
       at the slow / fast corner, hold +0.286 / +0.122 ns. The word is taken
       on the rising edge one period after its launch (Ormatch design
       failures, Logic flow entry 7), so the hold repair puts 43 delay cells
       on the word inputs (pending word_input_delay_cells).
   * - K20
     - The logic was large (30,238 cells, 2,886 flops) and its flow took
       5,068 CPU s before detailed routing.
     - serious
     - The histograms hold 20 counts of 11 bits a polarity in place of 24
       bins of 13 bits, and one pass gives the distribution, the extent and
       the moments. The loop path changes added about 7,000 cells back.
     - Flow bench on commit 7e828cc: 27,164 cells routed (30,415 after
       synthesis, 2,691 registers), 7,980 CPU s in 3,223 s on 3 cores, most
       of it in detailed routing; 9,029 CPU s in the whole check of commit
       ead9179, with the same figures (pending logic_size).
   * - K21
     - counted was left out of its reset branch.
     - minor
     - counted is reset, and the lint test requires an asynchronous reset on
       every register.
     - tests/test_rtl_lint.py; reset bench on the synthesised netlist: 0 of 2,691 registers unknown after rst_n and none with a tied-off
       reset (reset bench at tt, commit 0ff9a82).
   * - K22
     - The whole check did not fit a two-core CI.
     - serious
     - Cheaper sampler and phase decks (first-edge stops), KLU in place of
       Sparse 1.3, held dll points from one state, no DC operating point
       ahead of the first sweep point, both compliance ends in one deck, one
       DC sweep for the DAC's static currents.
     - The whole check of commit 65ae0ca printed 14,206 CPU s with the DAC
       fault's three model runs (1,931), against 18,968 without them before;
       still over its budget (pending cpu_budget).

The fresh review of the amended plan after the corners (E1 to E6) gave three
findings that the sampler's work covers.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - E1
     - A full-PRBS7 wander run at three corners costs about 2,300 CPU s.
     - serious
     - The full run is a make target.
     - make chain-wander; the check's proxy is the dll bench's
       clock_cell_d_load_ps.
   * - E4
     - A flow closed at 6.4 ns fails in a slip, which shortens a clock
       period by up to 100 ps (6.26 ns measured).
     - serious
     - clk_rt constrained at 3.0 ns and the word paths at 6.0 ns, from one
       word period in the SDC.
     - flow bench period_ns 6.0.
   * - E5
     - The RTL's PRBS7 checker cannot count 127 bits out of 32 words.
     - serious
     - The checker is handed over synchronised at a seam of model words.
     - tests/test_lane_replay.py; lane bench prbs_bits.
   * - E6
     - The drawn window would not re-measure the figures with the least
       margin.
     - moderate
     - The retimer slack, make dll-slip and make dll-mismatch run again on
       extracted windows.
     - On four extracted windows of the crossed layout: least retimer
       setup / hold over the 24 flops 208.1 / 183.1 ps (tt), 208.2 / 187.1
       ps (ss) and 205.5 / 156.2 ps (ff) (steps bench, tree of commit
       49368e5); on four extracted windows of the straight layout make
       dll-slip lost or repeated no word of 56 at any corner (785 / 785 / 786 bits checked), least setup / hold through the slips 99.8 / 83.9 ps (tt), 86.1 / 78.4 ps (ss) and 98.7 / 86.1 ps (ff), tree of commit feef449; make dll-mismatch over seeds 1 to 10
       puts the start point at 1.7606 T (ss, mean plus three sigma) and
       1.2562 T (ff, mean less three sigma), tree of commit feef449.

10 Review of the tap cell
=========================

The tap cell, the centred retiming clock, the lane's replay and the channel
sized by length were given with the specification and the plan to one fresh
reviewer, whose findings are T1 to T8. The reviewer ran short decks of its own
with stand-in loads around the tap cell's replica latch, so its figures show
sizes and trends and not the project's own numbers. The tap cell as built
has a half-size replica latch, so the reviewer's figures for a full-size one
give trends only.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - T1
     - The tap's 130 to 170 ps latency moves every stage flop's output
       against clk_rt, and a clk_rt centred on the old window then leaves
       setup short.
     - serious
     - Take clk_rt from a tap output so that it carries the same latency,
       then centre it.
     - clk_rt from the cmid3 tap; steps bench least setup and hold at least
       158.1 ps at every corner.
   * - T2
     - With mismatch the tap's gap sigma is 4 to 7 ps, so the sixteen-tap
       spread exceeds 10 ps (reviewer's decks).
     - moderate
     - Size the replica for matching and print the gap from a fixed-seed
       run.
     - Not done (pending tap_mismatch).
   * - T3
     - The latency mismatch between a data tap and its clock tap is a new
       timing term (reviewer's estimate 9 to 21 ps at three sigma).
     - moderate
     - Budget it or show it in the steps bench.
     - Not done (pending tap_mismatch).
   * - T4
     - Device count and lane CPU were understated.
     - moderate
     - Count again and measure one tap-cell lane.
     - The tap-cell lanes cost 1,656 / 1,559 / 1,771 CPU s at tt / ss / ff
       in the whole check of commit 65ae0ca, on KLU, and 2,554 / 2,183 /
       2,596 in that of 99fd4a4 (pending cpu_budget).
   * - T5
     - 32 words cannot give 127 bits to a checker that must synchronise.
     - moderate
     - More words, or a hand-over.
     - The checker is handed over synchronised at a seam (E5).
   * - T6
     - The flop's D-dependent clock charge now sits on the clock tap output
       and moves the sampling edge there.
     - minor
     - Measure the tap edge at the flop pin with D high and low.
     - dll bench clock_tap_d_load_ps: -3.08 / -4.00 / -2.83 ps; not in the
       timing budget yet (pending tap_mismatch).
   * - T7
     - The clock taps inherit the skewed output inverter and give the TSPC
       flop a slow falling clock.
     - minor
     - A balanced inverter on clock taps, or the flop characterised with
       that edge.
     - The flop bench and the model's flop deck take their clock through a
       tap cell, so the flop is characterised with that edge; dll bench
       clock pin fall 118.2 / 166.0 / 92.8 ps (20 to 80 %).
   * - T8
     - The tap cell's current is not in the power table.
     - minor
     - Add it.
     - The lane reads 10.95 pJ/bit at tt with the tap cells and the chain
       supply 3.16 mA; the power table by block is not written (pending
       datasheet).

11 Review before the window is drawn
====================================

A review of the landed receiver before the window was drawn ran decks of its
own on one window and on the whole sampler, and read the lane measurement and
the logic's held-out cases. Its findings W1 to W11 are listed below with the
fix and the run that covers each. Figures are from the schematic unless the
row names the extracted window.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - W1
     - Data activity kicked the shared vbn line by 5.6 to 7.9 mV, and every
       cell's delay follows vbn, so c16 - c0 wandered 47.4 ps over PRBS7 at a
       held vctl.
     - serious
     - Four cap_cmim units of 25 um by 25 um (3.75 pF) from vbn to the chain
       ground in every window, drawn in the window.
     - make chain-wander: 23.00 / 7.74 / 37.20 ps at tt / ss / ff (commits
       7c3bfb5, caee18f), 31.32 ps at tt with two units; on four extracted
       windows 21.97 / 6.48 / 36.62 ps; not within 10 ps at tt and ff (pending
       chain_wander, three attempts in the design failures).
   * - W2
     - vbn was made against the pad ground while the starving devices sit
       on vss_ring, which data current lifts by up to 0.8 mV.
     - serious
     - dll_bias has a sense port for its replica's source, tied to vss_ring
       by its own line.
     - Wander run at tt, bias settled: held mean 1.94 ps with data running
       and 4.28 ps with data held, against 13.9 ps of shift before.
   * - W3
     - The wander moved the sampling instants, and six-period means hid it.
     - serious
     - As W1 and W2; the steps bench prints the per-edge spread.
     - Steps bench step16_spread_ps and span_spread_ps: 6.72 / 4.22 / 15.13
       ps and 7.41 / 4.41 / 16.08 ps at tt / ss / ff (26.44 and 28.08 ps at
       tt before); on four extracted windows 7.56 / 1.63 / 11.75 ps and
       8.04 / 1.56 / 12.79 ps (whole check of commit b0bd302).
   * - W4
     - The tap's polarity balance holds for 2 fF of tap wire only.
     - serious
     - Each stage's data and clock tap wires are drawn alike.
     - make window-caps on the drawn window: tap wires 6.98 / 6.98 fF, data
       and clock within 0.02 fF (commit 49cff2d); window bench d-pin gap on
       the extraction -16.8 to -12.3 / -25.3 to -29.9 / -9.2 to -0.2 ps at
       tt / ss / ff after the n input pair of the tap cell was mirrored
       (it grew by 8.6 / 0.7 / 12.9 ps a stage before); outside 20 ps at ss
       (pending window_gap). With the p input track run on over both ramp
       lanes (commit e21aa64) the gap grew by +0.44 / -2.63 / +1.86 ps a
       stage (window bench). With both chains crossed at every hop (commit
       49368e5) it no longer grows: -11.2 to -13.5 / -20.4 to -21.5 / -6.4
       to -8.7 ps, tap wires 7.33 / 7.34 fF, data and clock within 0.01 fF.
   * - W5
     - A data hop spans a stage and a clock half hop half a stage, so equal
       estimates hid about 1.25 fF a hop.
     - serious
     - Clock half hops lengthened by loops to the data hop's extracted
       capacitance.
     - make window-caps on the crossed layout (commit 49368e5): every
       clock half hop within 0.09 fF of its data hop (12.5 to 13.1 fF);
       make window-row-caps: every clock hop between windows within 0.09 fF
       of its data hop. On four extracted windows of the first compact
       drawing the steps rows were not met (word-boundary step 307.8 to
       369.2 ps over eight seeds at tt). On the crossed layout, with the
       steps read at lock on the receiver's own front end and clock path,
       they are met: 156.64 to 244.49 ps over the eight seeds at tt, and
       195.76 to 206.11 / 194.45 to 203.27 / 197.23 to 204.38 ps at tt /
       ss / ff (steps bench, tree of commit 49368e5).
   * - W6
     - The sampler sees the pin gap plus the flop's own decision gap.
     - moderate
     - The dll bench reports the gap where the flop decides.
     - dll bench decision_gap_ps: -10.50 / -30.65 / -6.10 ps at tt / ss /
       ff, spread 2.27 / 4.46 / 1.66 ps (commit c0c2ad7); 10.65 ps outside
       20 ps at ss (pending decision_gap). The project's own setup decks read
       -4.83 / -20.61 / -2.92 ps for setup fall less rise, not the review's
       figures. On four extracted windows of the crossed layout the gap reads
       -23.39 / -45.70 / -14.50 ps (dll bench, tree of commit 49fc621).
   * - W7
     - The dummies on cmid1, cmid2 and cmid4 copied no version of rt_buf.
     - moderate
     - The dummy is rt_buf's first stage at its sizes with the gates of its
       second stage.
     - Steps bench cmid_tap_wN_ps at tt: 335.2 to 335.9 ps in every window,
       where window 3 read 337.5 ps against 295 ps in the others (commit
       7c3bfb5). On four extracted windows 359.4 to 359.7 ps in windows 2 to
       4 and 366.8 ps in window 1, whose input is the deck's own clock
       source (whole check of commit b0bd302).
   * - W8
     - Calibration needs six steps, about 1.75 UI, while phase_range passed
       at 1.6 UI.
     - serious
     - The phase DAC's offset cut from 125 to 118 units, so the range is at
       least 1.85 UI at every corner, and the table reaches codes 0 and 63.
     - Phase bench range_ui 2.023 / 2.037 / 1.951 UI at tt / ss / ff, least
       1.894 UI at ff with iref 5 % high (commit ac1bd46); logic case
       table_end_codes. Logic case least_range_sweep on a 1.951 UI law: 32
       of 32 line offsets 25 ps apart lock, with no PRBS7 error in at least
       448 bits each, after the boundary acquisition moved at most once every
       fourth word (Ormatch design failures, Logic entry 11); case
       short_range_sweep on a 1.6 UI law reports 26 of 32 (logic bench at tt,
       RTL on the model).
   * - W9
     - margin_agreement compared only the least of early and late, so a
       model whose early distance was 19 to 24 % off passed.
     - serious
     - Each side against the same side of the lane; the model's falling
       chain outputs carry the steps deck's fall less rise latency, and the
       steps deck's increments are scaled to the locked two periods.
     - Lane bench margin_error_early_pct and margin_error_late_pct; see the
       README's results for the figures of the whole check.
   * - W10
     - Lane checks that could not fail.
     - moderate
     - The model finds its own boundary and picks; tests for each mutation.
     - tests/test_lane_measure.py, tests/test_model_compare.py and
       tests/test_lane_replay.py fail on picks a stage late, errors from the
       Python picks, bits without the in-sync gate, the lock check on the
       last word and its threshold at vdd/4.
   * - W11
     - The lane costs about 8 CPU s a bit, and time-outs sat near the run
       time on a shared machine.
     - moderate
     - Time-outs at least twice each bench's CPU seconds (the lane 90
       minutes); the smaller sampler deck for block measurements is not
       built.
     - README CPU and wall table (pending cpu_budget).

The fresh review of section 9 of the plan (V1 to V4) is listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - V1
     - A wall-time gate measures the wrong quantity.
     - moderate
     - Time-outs from CPU seconds, the 9,000 CPU s goal kept.
     - README CPU and wall table; ormatch.toml time-outs.
   * - V2
     - Five calibration steps cannot survive a slip under the specified
       jitter.
     - serious
     - At least 1.85 UI of DAC at every corner, six steps kept.
     - As W8.
   * - V3
     - The hop rule cannot be met in a straight row.
     - serious
     - Rule in extracted capacitance; clock hops lengthened by loops.
     - make window-caps and make window-row-caps (hops between windows).
   * - V4
     - A pattern term in the model cannot close the side-by-side gap.
     - serious
     - Sample instants compared stage by stage and the offset corrected
       first.
     - tools/lane_offline.py on the lane runs: the offset was the falling
       chain outputs' NAND delay (60.6 / 77.2 / 47.9 ps at tap 1) and the
       steps deck's chain off lock; the pattern term is not added (pending
       model_pattern_delay).

12 Review of the logic's clocking
=================================

Before the logic was placed and routed, the change of its clocking (every
register on clk_rt with a word enable, clk_word a sampled input), the loop
paths, the histogram sizing and the restart after an elastic overflow went to
one fresh reviewer with the specification and the plan. The findings F1 to
F13 were worked by hand and are listed below with what was done. The reviewer
found no fault in the input window, the spacing of the enable, the one-period
paths, the sampling of clk_word, the loop latency, the elastic buffer's fill
and the reset of the DLL.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1
     - Calibration under jitter: the closed loop on codes swings about
       400 ps with the jitter and up to 121 ps of loop error a side, so on a
       DAC of 1.85 UI most line phases reach an end code during the
       calibration.
     - serious
     - Not built. It belongs to training under jitter.
     - pending calibration_under_jitter. The sweep cases run without jitter.
   * - F2
     - A multicycle of two that also covers registers loading at every
       clk_rt edge, or one without its hold of one, is false.
     - serious
     - The multicycle of two (setup 2, hold 1) is applied only between
       registers whose names carry no rt\_ prefix, and the SDC stops when
       either list is empty or a register is on no clock.
     - flow bench (flow/constraint.sdc).
   * - F3
     - Rarely changing quantities with multicycles would rest on the
       stimuli that were run.
     - moderate
     - No multicycle beyond the word enable is claimed. The loop paths take
       registered forms.
     - Assertions of the word enable and the table read-ahead, logic bench.
   * - F4
     - The falling-edge capture of word hands over in the low phase of
       clk_rt, which has no budget.
     - moderate
     - clk_rt is high for 2.10 to 2.31 ns of its 3.2 ns period in the lane
       waveforms, so the falling-edge capture was dropped. word and clk_word
       are taken on the rising edge one period after their launch, and the
       flow repairs the input hold race against the tree, as section 3 of
       the plan has it.
     - Ormatch design failures, Logic flow; flow bench hold slack.
   * - F5
     - A stopped clk_word stops the word registers and the register block's
       word side, and a read waits for pready.
     - moderate
     - Not built. The sampler's divider has no reset and runs whenever
       clk_rt runs.
     - pending word_clock_watchdog.
   * - F6
     - A restart or PRBS7 clear pulse of one clk_rt cycle would be missed by
       enabled registers.
     - moderate
     - The register block's word side loads under the word enable, so every
       pulse it gives lasts one word.
     - logic bench case apb_unrelated_pclk.
   * - F7
     - Narrow histogram counts could wrap on a dense pattern.
     - moderate
     - Each quarter is counted over 120 words of at most nine transitions,
       so a count stays below 1,080 in 11 bits. Both polarities are counted
       every word.
     - logic bench search cases (bimodal_beats_broad, tighter_of_two_codes,
       one_pattern_outlier, skewed_falling_edges).
   * - F8
     - A restart after an overflow could overflow again at once.
     - moderate
     - The buffer empties when LOCKED is left and refills once LOCKED is
       reached again.
     - logic bench case overflow_restarts_phase_lock: the overflows come
       5,891 words apart with 200 ppm held.
   * - F9
     - A table read a word ahead assumes one entry a word.
     - moderate
     - The read-ahead covers the neighbours of the last step and both range
       ends, and an assertion stops the simulation when a step reads an
       entry it did not fetch.
     - logic bench (slip and calibration cases).
   * - F10
     - rx_data and rx_valid had no output constraint.
     - minor
     - Output delays from the mean clock arrival at the block's registers,
       half a period each side.
     - flow bench.
   * - F11
     - Skew between phase_code bits at a carry drives the DAC to a far code
       for a moment.
     - minor
     - Every code bit settles at its port within the clk_rt period that
       launched it. No skew limit is set.
     - flow bench setup slack at the code ports.
   * - F12
     - The clk_word sample and the enable flops must be reset.
     - minor
     - Both are reset by rst_n, and the lint test requires an asynchronous
       reset on every register.
     - tests/test_rtl_lint.py; reset bench on the RTL and the netlist.
   * - F13
     - The capture change moves the CPU of the benches that train the logic.
     - minor
     - Printed by every bench.
     - README CPU and wall table.
