=====================================
Design review findings and coverage
=====================================

This document is the project's record of the design review. It holds one row
for every finding of the design review (R1 to R29), with the failing case, its
severity, the fix taken into the architecture and the test or run that covers
it. This release builds the SPICE layer, the kit reader, function recognition,
the extraction of all six cells (stage split, fits of eq. (1) and transfer
curves over the supply ladder), the V_DDmin predictor in both readings of
the margins with its planted faults, the Monte Carlo reference on gate
chains with the V_DDmin gate, the model Monte Carlo and stage failure
probability, the anchor library of all six cells at 1.20 V, the near-threshold
tables of all six cells, the Liberty writer and reader, the Yosys and OpenSTA
design check at both supplies and CI. A finding whose test belongs to a later stage is marked
open, and the stage that will build the test is named.


1 Findings of the design review
===============================

The findings are listed in the table below. The figures in the failing cases
are the design review's own, from hand calculation and planning runs, and none
of them comes from a run of this release.

.. list-table:: Findings R1 to R29
   :header-rows: 1
   :widths: 5 38 8 33 16

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - At 50 % yield the closed form puts inv_1 at about 30 to 100 mV for
       N = 3 to 81, below the old ladder's lowest supply of 0.10 V. A cell
       with \|b\| above about 65 mV raises V_NT to 0.35 V, above its top, so
       the predictor would read parameters that were never fitted.
     - High
     - The fit ladder runs from 0.04 V to 0.50 V, in finer steps below
       0.15 V. The fit keeps the exact (1 - exp(-V_DS/U_T)) factor with the
       filter V_DS >= 0.1 V_fit. A parameter asked for outside the fitted
       supplies is an error, and an answer outside them is listed as a miss.
     - Partly built. The extract stage fits every stage on the whole ladder
       with the exact factor and the filter (tests fit-synthetic and
       fit-filter-edge), and look-ups at 0.03 V and 0.60 V fail (tests
       lookup-below, lookup-above, range-lookup-low and range-lookup-high).
       The predictor answers inv_1 and buf_8 at N = 3 between fitted
       supplies (tests range-sg13g2_inv_1 and range-sg13g2_buf_8), and the
       near-threshold supply of 0.40 V lies inside the ladder.
   * - R2
     - Because f - g = 2(aV - c), eq. (28) is negative below V = c/a (about
       20 mV), for example -0.87 at 0 V for b = 0. Bisection from 0 V then
       takes log1p of a value below -1, or an even N turns P^N positive and
       gives a false root.
     - High
     - P_INV is max(0, Phi(f/sigma) - Phi(g/sigma)). The bracket runs from
       max(c/a, lowest fitted supply) to the highest fitted supply, and both
       ends are checked before the first step (the architecture,
       Section 9.2).
     - Built. Tests pinv-zero, pinv-below-opening, pinv-above-opening and
       pinv-log-below; bisection-two, bisection-three and bisection-mixed
       end above c/a. The lower end of the bracket takes c/a with the
       parameters at the supply itself, because with the parameters of the
       lowest supply it lay above the answer for a21oi_1 and xnor2_1.
   * - R3
     - The sigma_p + sigma_n patch scales the slope term by 1.326. At N = 81
       and Y = 0.5 this adds about 10 mV to nand3_1 (\|b\| about 60 mV,
       V_DDmin about 110 mV), a move of 8 to 9.5 % that the 10 % gate and
       the Monte Carlo band can both miss.
     - High
     - The move is confirmed at the design point (10^6 gates, 99.9 % yield),
       where it is 14 to 19 %. Each planted fault is run against the
       predictor's test suite, whose hand calculations fail
       deterministically and whose V_IL and V_IH spread check sees a 33 %
       shift.
     - Partly met. The three patches are planted by signoff's faults check
       and each fails the predictor's tests. tests/faults.test measures the
       moves on nand3_1, the cell of largest \|b\|, at the design point:
       b sign -34.4 %, Celsius -56.8 %, but sigma_p + sigma_n only +9.2 %,
       because the fitted parameters fall as the answer rises. The sigma
       patch stands on signoff/pending with that move.
   * - R4
     - For nor2_1 with \|b\| of 0 to 10 mV at N = 3, eq. (40) and eq. (41)
       keep one tail of P_INV and lie 15.9 % below the exact eq. (29) at
       b = 0 and 10.3 % below at \|b\| = 2.5 mV, while eq. (37) is within
       1.7 %. A perfect model would fail the 10 % gate.
     - High
     - The closed form is the larger of eq. (37) and the branch chosen by
       the sign of b. All three and the exact value are reported, with the
       closed form's error against the exact value.
     - Built. Tests r4-one-tail-* give -15.9 %, -10.3 % and -6.2 % at N = 3,
       and r4-max-* hold the larger form within 2 % in 14 of 15 cases; at
       b = 0 and N = 9 it lies 2.07 % above, a listed miss.
   * - R5
     - A block chain of N/2 inv_1 then N/2 nand3_1 built to 81 stages has
       its taps at 3, 9 and 27 among inverters only, and N/2 is not a whole
       number at odd N. Eq. (42) would be compared with an inverter chain.
     - Medium
     - The block kind is one chain per length, floor(N/2) inv_1 then
       ceil(N/2) nand3_1. The deck writer returns the (cell, count) pairs
       upstream of every tap, and the predictor takes its counts from them.
     - Built. The block kind is one chain per length, and test
       pairs-netlist finds the (cell, count) pairs of every tap of every CI
       kind equal to the cells upstream in the written netlist.
   * - R6
     - The kit's MOSFETs run in psp103.osdi, which .spiceinit names by a path
       that does not change when the library is rebuilt. The model files
       nest (cornerMOSlv.lib, sg13g2_moslv_mod.lib, sg13g2_moslv_parm.lib,
       and two more files for mismatch), so a changed parameter or OSDI file
       would reuse stale cache entries.
     - High
     - The cache key holds the checksums of every file ngspice opens: the
       .spiceinit, each OSDI library named there, the cell netlist and the
       whole .lib and .include closure.
     - tests/spice.test, cache key cases. One byte is changed in a copy of
       psp103.osdi, of sg13g2_moslv_parm.lib and of
       sg13g2_moslv_mismatch.lib in turn, and a new key is expected each
       time.
   * - R7
     - A sigma of ln(delay) of about 0.35 (inv_1 fall at V_NT) has a standard
       error of 0.025 from 100 samples, a 95 % half-width of 0.049. A perfect
       predictor misses the 0.05 bound on about 4 % of arcs, and on at least
       one of the six single-NMOS fall arcs about 24 % of the time.
     - Medium
     - The bound and the 100 CI samples stay as the specification's. Every
       Monte Carlo sigma is reported with its bootstrap band, a miss inside
       the band is still a miss, and the full run uses 1000 samples. No
       bound is widened.
     - Open. Built with the delay spread.
   * - R8
     - The plan's budget table summed to 66 minutes. The chains were
       undercounted (35 CPU minutes at 2 mV steps to 300 mV), and the share
       of sign-off was a guess.
     - High
     - Sign-off is budgeted from a planning measurement of about 3 s per
       cell. CI prints every stage's wall time, and if the machine cannot
       fit the flow, CI runs a fixed sample named in config/. R12 and R13
       changed the sweep step and the table again.
     - In part. .ci/run prints the wall time of each block and every stage
       prints its decks, ngspice CPU seconds and peak memory. The chain
       study runs a fixed sample of chain kinds named in config/ (inv_1,
       nor2_1, nand3_1, buf_8 and the block kind); the other kinds run in
       make full. The 60-minute budget of the whole flow is not yet shown,
       because the near-threshold stages are not built.
   * - R9
     - One deck per chain kind plus a delay deck gave nine decks per sample
       index. The lone copies saw only supply sweeps, so they could not give
       V_IL and V_IH.
     - Medium
     - One deck per sample holds every chain kind and every lone copy, the
       lone copies on a fixed 0.10 V supply with their input mapped from the
       chain sweep. The delay Monte Carlo stays a separate study with one
       deck per sample, because merging it would make every transient step
       evaluate every chain transistor (about 25 more CPU minutes in CI).
     - Built. One deck per sample holds every chain kind and every lone
       copy (test one-deck-per-sample), each lone copy on its own supply
       after R19; in the CI study every lone copy gave two unity-gain
       points except one sample of xnor2_1 A with B = 1, recorded as having
       no gain (test read-sample-lone holds the rule).
   * - R10
     - The PMOS of inv_1 is 3.9 times stronger in subthreshold, so eq. (12)
       puts V_IH above V_DD below 67 mV and curves at 50 to 80 mV have one
       unity-gain point inside the rails. Taken as an error, this failed
       extraction on the low rungs and cost about 13 % of lone copies their
       V_IH at 0.10 V.
     - High
     - Transfer curves are swept from -0.5 V_DD to 1.5 V_DD. A unity-gain
       point outside the rails is valid and flagged.
     - Built. The test curve-inv-60mv gives inv_1 at 0.06 V a V_IL near
       45 mV and a V_IH above the rail, flagged and without error. In the
       100-sample study no lone copy had a single unity-gain point.
   * - R11
     - The calibrated intercept was refitted per chain kind, so the mixed
       kinds were fitted on their own medians and eq. (42) went untested.
       Blocks such as the adder kept ungated device-only values, and the
       predictor no longer read extraction files only.
     - High
     - The intercept is refitted per cell on single-cell chain kinds at the
       training lengths only, and mixed kinds and blocks reuse it through
       eq. (42). The predictor reads the training rows as an explicit input.
       A device-only model Monte Carlo is added (the architecture,
       Section 9.3).
     - Partly built. The check stage refits one intercept shift per cell on
       its single-cell kind at 3 and 9 cells, reading only those rows of
       the study, and the block kind reuses the shifts through eq. (42);
       test calibrated-check-rows finds the predictions unchanged with the
       27- and 81-cell rows removed or garbled. The model Monte Carlo is
       built (``make model``): its chains lie within -9.6 % to +1.7 % of the
       medians of the four single-cell kinds, and within -10.5 % for the
       block kind, whose nand3_1 cells the fit of eq. (1) puts 8.7 % low with
       every offset zero (the results report, Section 7.2).
   * - R12
     - At 81 stages the output difference jumps from 0 to 0.52 V_DD within
       0.25 mV, so a 4 mV sweep put the crossing 3 mV late. Of 100 samples,
       43 % (27 stages) and 68 % (81 stages) differed from a 1 mV run by
       more than 0.5 mV, and the 27-stage median moved by 1.1 % to 1.6 %.
     - High
     - Chain sweeps use 1 mV steps from 40 mV to 160 mV in CI, and to
       220 mV in the full run.
     - Built. The sweep runs in 1 mV steps; test finer-step runs two
       samples again at 0.25 mV and holds every tap's median within
       0.5 mV.
   * - R13
     - The chain row gave 14 s per sample as minutes, the third input sweep
       alone cost about 12 CPU minutes, and the anchor runs of method D were
       missing. The corrected total was 61 to 66 CPU minutes, and the
       fallback sampled arc states only.
     - Medium
     - The lone copies take their input from the chain sweep, so no third
       sweep is run. The table reads about 70 CPU minutes, wall time is
       stated as CPU x s / workers, and the fallback names a fixed sample of
       arc states and chain kinds (the architecture, Section 17).
     - Built. The lone copies take their input from the chain sweep, and
       the CI study runs the fixed sample of chain kinds of R8.
   * - R14
     - Anchoring every other index point of an 8-point axis leaves one end
       interval unanchored, where the correction is least bilinear. Also,
       16 of the 64 grid points were anchors, which an on-grid scoring point
       could hit with zero error.
     - Medium
     - Method D anchors at indices 0, 2, 5 and 7 of each axis. Scoring
       points are disjoint from every anchor of methods C and D, and some
       lie in the last interval of each axis.
     - Replaced. Methods C and D gave way to E0 and E2 (R20). The nt
       stage scores every method on 12 direct runs per edge table at fixed
       positions off the grid, one in the first slew interval at the
       smallest load and three in the last interval of an axis.
   * - R15
     - In a planning run of 300 chain samples of 200 stages, one nand3_1
       sample stopped converging in the DC supply sweep near 147 mV.
       ngspice's fallbacks then ran at every point for more than 15 minutes,
       which would time CI out or fail the whole study.
     - High
     - The chain decks limit ngspice's fallbacks by count. A sample whose
       sweep fails is run once more as a quasi-static transient of the chain
       supply (64 s for that sample), slow enough that the lag at the
       longest tap stays below 0.5 mV. Only a sample that fails both ways
       fails the study.
     - Built. The chain decks stop a failing sweep after 50 iterations a
       point, one gmin step, no source stepping and no transient operating
       point, and a failed sample is run once more as a ramp of the chain
       supply over 1 s with gear integration, with one retry at a
       quarter of the step when the ramp stops on a time step too small. Test ramp-failed-sweep completes the kept case (seed
       1078) through the ramp, and test ramp-agrees holds the ramp of a
       converging sample within 0.5 mV of its sweep at every tap.
   * - R16
     - In 200-stage nand3_1 chains with offsets in series with every gate,
       offsets on all six transistors raised the median V_DDmin over
       offsets on the two A transistors by 3.0, 3.5 and 5.5 mV at 5, 45 and
       200 stages. The paper's reading, which counts the switching
       transistors only, would put nand3_1 about 4 % low at 200 stages.
     - High
     - A network reading counts every transistor of a stage with a weight,
       and is reported beside the paper's reading.
     - Partly built. Every stage deck steps each device in turn and the
       extraction keeps the weights; at 81 stages the network reading
       raises the exact nand3_1 answer by 2.96 mV and leaves inv_1 alone
       (test reading-network-nand3). The predictors carry the paper's
       reading while the check of R19 misses. The model Monte Carlo takes
       the carried reading. The paired model Monte Carlo of the network
       reading is not built, because that reading has no spread below the
       lowest supply at which a stage's curve has gain (0.15 V for
       nand3_1 A, above its model chains' V_DDmin of 126 to 133 mV); it
       stands on signoff/pending.
   * - R17
     - For nand3_1 at 0.14 V the current-ratio weight of the held-on NMOS
       is 0.49, against a V_IL shift ratio of 0.70 and a V_IH ratio of
       0.61, because a series device changes the curve's gain as well as
       its position.
     - High
     - Weights are the V_IL and V_IH shift ratios of the stage's own
       transfer curve, one gate source at a time, with separate spreads for
       the f and g terms of eq. (28).
     - Built. The weights are shift ratios per volt of threshold (tests
       weights-hand, weights-orientation, weights-floor), and P_INV takes
       sigma_pn,IL and sigma_pn,IH on their own sides (test
       reading-sides). The held-on NMOS of nand3_1 A at 0.15 V weighs 0.568
       and 0.594 from a +sigma_VT step and 0.416 and 0.449 from a -sigma_VT
       step, so test weight-second-simulation is a listed miss.
   * - R18
     - The model Monte Carlo drew the pull-up and pull-down offsets apart
       and never called eq. (20), so the sigma_p + sigma_n patch could not
       move the V_DDmin that the results carry.
     - High
     - The model Monte Carlo draws X_n - X_p with the spread that the
       eq. (20) routine returns and an independent common part.
     - Built. The model chains and the stage answer draw u = X_n - X_p with
       the mean of sigma_pn,IL and sigma_pn,IH, which the eq. (20) routine
       gives, and v with variance sigma_n^2 sigma_p^2 / (sigma_n^2 +
       sigma_p^2) (test draw-hand). buf_8 carries the model, and the
       sigma_p + sigma_n patch moves its stage answer at the design point
       (test fault-sigma_sum-model). The closed form's move under that
       patch stays +9.2 % on nand3_1 (listed in signoff/pending).
   * - R19
     - Lone copies on a fixed 0.10 V supply had no gain for nand3_1, and
       the network spread had no one-point check, so a bug that doubled the
       held-on weights would move the closed form at 81 stages by about
       9 %, inside the 10 % gate.
     - High
     - Each lone copy sits on the lowest ladder supply where its nominal
       curve has a peak gain of at least 2. The network spread is compared
       with the V_IL and V_IH spreads of 200 fixed-seed draws of a lone
       nand3_1 within 10 %.
     - Built and missed. The check sits at 0.15 V and every sample gives
       V_IL and V_IH (test network-check-supply), but the spreads lie
       10.9 % and 11.9 % above sigma_pn/2 (test network-check, a listed
       miss, and a row of signoff/pending). The patch that doubles the
       held-on weights puts them 23.8 % and 24.7 % below (test
       network-check-planted). The lone copies of the chain study sit on
       their own supplies, nand3_1 on 0.15 V.
   * - R20
     - Method B (the eq. (1) transient) against 144 direct transients of
       inv_1 and nand3_1 at 0.35 to 0.45 V missed on every edge, by +30 %
       to +61 % in delay and up to +148 % in transition.
     - High
     - Methods E0 and E2 integrate the stage with DC currents read from
       grids simulated at V_NT and two capacitances fitted at 1.20 V (E0)
       or to two direct runs at V_NT (E2).
     - Built (``make nt``). At 0.40 V, B misses inv_1 by -19.2 % and
       -20.6 %, and the one-node E0 and E2 miss nor2_1 A (B = 0) by up to
       +38.0 % and +44.0 %. The multi-node model of Section 12 keeps every
       stack node as a state on per-device current grids: M0, with node
       capacitances from an AC analysis at V_NT, lies within 1.23 % and M2
       within 0.72 % on every edge table of inv_1, nor2_1, nand3_1 and
       a21oi_1 (nand3_1 and a21oi_1 in ``make full``) (tests two-node-hand, device-lookup-three-off,
       third-axis-halving, stack-node-second-simulation). An arc of two
       stages (buf_8, xnor2_1 with the other input at 1) integrates both
       stage outputs and every stack node together, with the couplings
       between nodes in a capacitance matrix. There M2 lies within 0.56 %
       and M0 within 3.20 %, where E2 on one node a stage misses xnor2_1 by
       up to 16.2 % (buf_8 in CI, xnor2_1 in ``make full``; tests
       two-stage-hand, buf8-inner-net-nt).
   * - R21
     - E0 was chosen on the points that E2 left unfitted, and missed at
       E2's fitting runs, which it never saw.
     - High
     - Every method is scored on every direct run that its own fit did not
       use, and the stage prints each method's error at E2's fitting runs.
     - Built. Test choose-r21 holds the inv_1 0.35 V case, which must pick
       E2; the results report lists every method's error at every run.
   * - R22
     - The E model's integrations were missing from the budget.
     - High
     - The E model runs through the worker pool, and the nt stage prints
       its integrations and their CPU.
     - Built. The fits and points run in children of
       ``gist-floor nt-work``; the stage prints its decks, transients,
       integrations and CPU.
   * - R23
     - The slew axis scaled by inv_1's k stopped short of the transitions
       of stacked cells at max_capacitance.
     - High
     - Every slew axis reaches the largest transition at max_capacitance,
       and max_transition is that top.
     - Built. The nt stage extends every axis when a transition lies past
       it and checks the written tables (test slew-cover); test
       liberty-second-simulation compares one direct run at the largest
       slew with the written inv_1 table.
   * - R24
     - The closed form and the exact eq. (29), with f and g from eqs. (9)
       to (13), lay +8.3 % to +26.2 % above the chain medians, so only the
       chain-calibrated intercept met the gate. The fit's margin f of inv_1
       at 0.10 V is 32.0 mV, the stage curve's 53.1 mV.
     - High
     - The curve reading takes f = 2 (V_OH - V_IL) and g = -2 (V_IH - V_OL)
       of each stage's own curve at every ladder supply, interpolated
       linearly, and is carried where it meets the gate. The calibrated
       intercept is reported and never carried.
     - Built (``make predict check``). The curve reading meets the bound
       for every CI kind at 3 to 81 cells, within -1.5 % to +4.6 % (block
       -0.2 % to +3.3 %), and every CI kind carries it. Tests
       curve-pinv-hand (P_INV of inv_1 at 0.07 V from written curve
       points), curve-interpolation, curve-line-bracket, curve-no-gain,
       curve-outside and carried-no-chains.
   * - R25
     - The +sigma_VT steps killed the gain of nand3_1's stepped curves below
       0.15 V, where its curve-reading answers lie (141 to 146 mV), so the
       network reading had no spread there.
     - High
     - Weights by central differences of sigma_VT/4 steps in both
       directions, scaled to sigma_VT.
     - Built and missed. The stepped curves keep their gain at 0.12 V, but
       the held-on and off devices then weigh -0.74 and -0.60 on V_IH,
       below the floor, so nand3_1 still has no spread there (test
       network-spread-low, a listed miss and a row of signoff/pending).
       XN1 at 0.15 V weighs 0.482 against 0.495 from whole sigma_VT steps
       (test weight-second-simulation), and the one-sided steps lie 8.0 %
       apart (test weight-step-linear, a listed miss). The one-point check
       misses by +16.1 % and +16.8 % (test network-check), so the results
       carry the paper's reading.
   * - R26
     - The Celsius patch cannot move the curve reading, and the sigma
       patch moves it by under 10 % at the design point.
     - High
     - Each move is read from the fit reading's closed form, and the move
       of the carried prediction is printed beside it. An error under a
       patch fails the test.
     - Built (tests/faults.test). On nand3_1 at the design point the fit
       closed form moves -34.4 % (b sign), -56.8 % (Celsius) and +9.2 %
       (sigma, a listed miss), and the carried curve reading moves +0.0 %,
       +0.0 % and +9.2 % (test fault-sigma_sum-carried, a listed miss and a
       row of signoff/pending).
   * - R27
     - A chain kind of every cell at taps to 81 cells breaks the two-core
       budget.
     - High
     - CI's taps are cut rather than its samples, and a kind that does not
       fit is checked in ``make full`` and listed.
     - Built. CI's sample deck holds a chain kind of every cell tapped at
       3, 9 and 27 cells, and its sweep runs from the curve-reading
       predictions. With xnor2_1 (B = 1) as well the two-core CI took
       3038 s, so that kind, the costliest, moved to ``make full`` and
       stands on signoff/pending with its cost; the two-core CI then took
       2475 s at 3e1bc7a. Tests window-hand, window-edge, window-past-top,
       deck-cost-orders and ramp-agrees-xnor2-b1.
   * - R28
     - At the design point the curve reading's closed form lies 2 % to 5 %
       below its exact value (inv_1 119.3 against 125.2 mV).
     - Medium
     - A reading's carried value is the larger of its closed form and its
       exact solution.
     - Built. Test curve-design-larger holds every carried design-point
       value at or above its reading's exact value; inv_1 carries
       125.2 mV.
   * - R29
     - The inv_1 table at 0.40 V was written by E0 at 4.85 % beside E2's
       0.84 %, and a draw off the scoring runs found it 5.05 % low.
     - High
     - Each table is written with the method of least worst error among
       those that meet the bound.
     - Built. The cheaper method is written on a tie within 0.1 % (tests
       choose-least-orders, choose-bound-limits, choose-tie). inv_1 rise
       is scored at 92.67 ns and 1.10 fF as well, where E0 now misses by
       -5.03 %, and both inv_1 tables are written by M2 (test draw-point).

R15 was found by a planning run after the review rounds, not by the review
itself. R16 was found by a probe after the foundation landed, and R17 to R19
by the review of its fix. R20 was found by a probe of the near-threshold
methods, and R21 to R23 by the review of its fix. R24 was found by a probe
of the extraction files, R25 to R28 by the review of its fix, and R29 by a
draw of points off the near-threshold scoring runs.

The design review also notes that V_NT can flip between 0.30 V and 0.35 V on a
difference of a few per cent between the closed form and the exact solution.
No fix is taken. The V_NT rule is deterministic, and the generated
near-threshold sign-off configuration is tested against a fresh copy, so a
flip shows as a failing test and a regenerated file rather than as a silent
change.


2 Cases from a second reading
=============================

A second reading of the plan found the three cases in the table below. The
shortest run that bears on each was made with the decks review_c1.sp and
review_c2.sp in tests/cases, which tests/review.test runs, and every figure
in the table comes from that run. C1 did not hold at the point it names. C2
held for the plan at the supplies where the xnor2_1 paths have gain. C3 held
for the plan and is handled by the Liberty writer for the nominal library.

.. list-table:: Cases C1 to C3
   :header-rows: 1
   :widths: 5 16 37 32 10

   * - Case
     - Applies to
     - Case and probe
     - Rule adopted
     - Status
   * - C1
     - Delay spread and its Liberty variation tables
     - A late spread written as D (exp(sigma) - 1) is zero or negative
       wherever the delay is, and the case put the delay of inv_1 at 0.30 V
       (falling input, 250 ns slew, 1 fF) at about -30 ns. The probe gives
       +134.7 ns there. The DC threshold is 169 mV, but the output lags the
       ramp and crosses half the supply only when the input is down to
       53 mV. The sign turns at far slower ramps, and at 16 us slew the
       probe gives -760 ns.
     - The sigma of ln(delay) is written only where the delay is positive.
       Where a table holds a delay at or below zero, the spread is found in
       time by perturbation runs and written as positive values, and Monte
       Carlo points are added at slow slew and light load.
     - Wrong at the stated point. The rule stands for slower ramps and is
       built with the delay spread.
   * - C2
     - V_DDmin per cell, the V_NT rule and block counts
     - The xnor2_1 chain holds B = 0, where the path from A is one stage.
       With B = 1 the path passes through a first stage shaped like a NAND2
       (net1 is pulled down by XN0 and XN1 in series). The probe takes the
       largest DC gain of each path at 0.06, 0.08, 0.10 and 0.12 V. The
       two-stage path's gain per stage (the square root of its gain) is
       0.62, 1.10 and 1.99 at 0.08, 0.10 and 0.12 V, against 0.67, 1.43 and
       2.61 for B = 0, so the B = 1 state is the weaker one there. At
       0.06 V, where neither state has gain, the order turns (0.30 against
       0.26). Both states are far weaker than inv_1 (gain 2.09 at 0.08 V).
     - A cell's V_DDmin is the worst over its arc states, and that value is
       used for V_NT and for block counts. The reference Monte Carlo gains
       an xnor2_1 chain with B = 1.
     - Partly built. The predictor takes a cell's V_DDmin as the worst
       over its arc states (tests worst-state-orders and
       worst-state-exact). The xnor2_1 chain with B = 1 is built with the
       reference Monte Carlo and listed in signoff/pending. The 0.06 V
       point is a listed miss of tests/review.test.
   * - C3
     - Liberty writer and near-threshold tables
     - The timing group without ``when`` holds, point by point, the slowest
       arc state of an input. If a slow state's table misses its bound and
       is left out alone, that group holds the slowest remaining state and
       is optimistic.
     - When any table of any arc state of a cell misses its bound, the whole
       cell is left out of the library and listed by name with its measured
       error.
     - Handled for both libraries, whose writers pass or leave out a cell
       as a whole.
