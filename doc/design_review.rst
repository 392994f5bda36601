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
       in ``tests/test_lane_measure.py``). The logic bench phase sweep and the
       model's early and late margins are not built yet.
   * - R2
     - Bits cut at fixed groups of four lose a bit when a crossing moves 100 to
       200 ps early.
     - serious
     - Each bit is searched from b - 2 to b + 2 over a widened word that keeps
       the last eight samples of the previous word.
     - The lane recovery widens two words before it picks. The logic bench
       case with crossings moved by -300 to +300 ps is not built yet.
   * - R3
     - A current-starved delay under a linear DAC spreads its steps 5 to 30 ps,
       and the loop gain reaches 0.30 against a bound of 0.209.
     - serious
     - DAC_CAL measures the codes of every sample step; the loop works in
       sample steps; d counts the chain (6 words, bound 0.241).
     - The phase bench prints every code's delay, the largest and smallest
       step and the direction at each corner. The stability script and the
       model's jitter run at the steepest and flattest codes are not built
       yet.
   * - R4
     - A 1 UI range slips back and forth under 0.5 UIpp of jitter.
     - serious
     - The range is at least 1.6 UI, the code is centred before LOCKED, and
       the model counts a lost or repeated bit as an error.
     - The phase bench's range_ui at every corner. The model's jitter run from
       eight start phases is not built yet.
   * - R5
     - A slip or a DLL reset jumps the clock path and shortens one clk_word
       cycle to 5.6 ns.
     - serious
     - A slip is a ramp of at most 100 ps a period with the loop frozen;
       dll_rst moves the chain at most 50 ps a period; the flow is closed at
       6.0 ns.
     - The sampler deck at ss and ff that steps phase_code through a slip is
       not built yet.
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
     - The dll bench prints start_periods at every corner. The recorded
       reset-to-lock make target is not built yet.
   * - R8
     - DLL lock transients in every bench blow the CPU budget.
     - serious
     - Short open-loop sweeps find the lock point, every run starts the closed
       DLL there, and the full transient is a make target.
     - Every bench prints cpu_s; the wall time of one whole check on this
       machine is recorded in the README.
   * - R9
     - An idle or nearly closed line passes training.
     - serious
     - A histogram needs 1000 transitions, spread is a fraction of the count,
       no qualifying code raises EYE_FAIL, and loss of transitions restarts.
     - Logic bench cases for an idle line, run-end edges only and data removed
       while locked are not built yet.
   * - R10
     - The search histogram cannot tell codes apart when every spread is under
       one step.
     - minor
     - Each histogram is taken at four quarter-step phase offsets.
     - The model case with two codes 50 ps apart is not built yet.
   * - R11
     - The APB on a recovered clock cannot serve an SoC master, and word races
       its capture edge.
     - minor
     - The APB runs on pclk with synchronisers; the flow constrains the inputs
       from the retimer's clock-to-q.
     - The flow's hold slack and the logic bench case with an unrelated pclk
       are not built yet.
   * - R12
     - The sign of the DAC is not tied down.
     - minor
     - DAC_CAL records the direction.
     - The phase bench prints the direction. The logic bench case with the
       direction reversed is not built yet.
   * - R13
     - Power-up needs clocks that only a released DLL gives.
     - minor
     - rst_n asserts dll_rst at once; the start point is reached without a
       clock.
     - dll_cp's reset path needs no clock. The reset test and the recorded
       start-up run from vctl at the slow rail are not built yet.
   * - R14
     - 60 ps of setup plus hold does not fit a 20 ps side, and a 200 ps lock
       window leaves the boundary gap 100 ps off.
     - minor
     - Setup plus hold at most 50 ps; dll_lock within 50 ps.
     - The dll bench prints the flop's clock-to-q; the steps bench runs at its
       DLL lock point. The flop aperture among the model's parameters is not
       built yet.
   * - A1
     - With only a lower bound on the delay at vctl = vdd, the slow end reaches
       5.8 T at ff; a rate-limited reset then leaves the chain at 2.17 T after
       the 2 us hold, and the loop locks at 3 T.
     - serious
     - The subtraction in dll_bias is capped at a fixed fraction of the start
       current (the delay at vctl = vdd is at most 2.5 D0), and dll_cp gets
       its own 20 uA from bias_gen.
     - The dll bench prints the chain delay at vctl = vdd at every corner. The
       recorded start-up run from vctl = vdd at ff is not built yet.
   * - A2
     - The slow end at vctl = vdd leaves the up source of dll_cp in triode at
       the lock point (ss, -40 C), with an 80 ps static offset.
     - serious
     - At least 2.2 T at vctl = vdd - 0.3 V at ss; the locked vctl lies
       between 0.3 V and vdd - 0.3 V at every corner; up and dn match within
       10 % over that band.
     - The dll bench prints lock_vctl and its margins to that band at every
       corner. A charge-pump bench of the static offset is not built yet.
   * - A3
     - One small diode sets every bias, about 6 % sigma on the DLL current, so
       a 1 sigma part misses the start window and a 2.3 sigma part locks at
       3 T.
     - serious
     - Large long-L devices in the reference path and a separate replica for
       vbn; 3 sigma of mismatch inside the start window.
     - The start-point mismatch run over 50 seeds at ss and ff
       (``make dll-mismatch``) is a recorded make target.
