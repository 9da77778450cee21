# gist-floor

gist-floor characterises the IHP SG13G2 combinational standard cells at low supply. It is written in Tcl 8.6, runs ngspice on the kit's own cell netlists and models, and writes Liberty that OpenSTA and Yosys read. Every number it reports comes from its own ngspice runs, and no table is copied from a shipped library.

## 1 Design

The tool answers two questions for the library user.

1. How low can the supply go? The minimum operating voltage V_DDmin of a gate chain, or of a combinational block given its gate counts, is predicted with the closed-form model of Fuketa et al., "A Closed-form Expression for Estimating Minimum Operating Voltage (V_DDmin) of CMOS Logic Gates" (DAC 2011). The model's parameters are fitted to DC sweeps of each cell's own transistors, and the prediction is checked against Monte Carlo runs of gate chains with the kit's mismatch.
2. What do the cells look like there? At a near-threshold supply above the predicted V_DDmin, every arc gets NLDM delay and transition tables, each scored against direct ngspice runs, and later a sigma of ln(delay). They are written as a near-threshold Liberty library that OpenSTA and Yosys read.

All runs use the kit's typical process at 25 C. Every run uses the kit's schematic cell netlists, so both libraries (`gist_floor_tt_1p20V_25C` and `gist_floor_tt_0p40V_25C`) are pre-layout, and their tables and pin capacitances hold none of the parasitic capacitance of the cells' layouts. The flow covers the cells sg13g2_inv_1, sg13g2_nor2_1, sg13g2_nand3_1, sg13g2_a21oi_1, sg13g2_xnor2_1 and sg13g2_buf_8. The unit of extraction, timing and variation is the arc state, which is one input switching with the side inputs held.

## 2 This release

This release contains the foundation of the flow, the extraction of all six cells at low supply, the V_DDmin predictor with its Monte Carlo reference and model Monte Carlo, the nominal anchor library of all six cells and the near-threshold tables of all six cells, listed in the table below.

| Part | Contents |
|---|---|
| SPICE layer | deck template writer, worker pool, `.measure` parser, result cache of named scalars keyed on the checksums of every file ngspice opens |
| Kit reader | cell netlists, corner libraries, mismatch statistics, Liberty header and cell areas from the PDK |
| Function recognition | truth table, Liberty function string and arc states from a DC run of each cell's netlist |
| Extraction | channel-connected stages and the stage chain of every arc state, fits of eq. (1) per stage and supply of the ladder (0.04 V to 0.50 V), look-up between ladder supplies, transfer curves with V_IL, V_IH, V_OH and V_OL, and eqs. (9), (10), (12) and (13) against them |
| Anchor library | NLDM tables of all 16 arc states of the six cells at 1.20 V and 25 C, measured by ngspice's own measure statements, with the grid refined where the between-points bound needs it |
| Liberty writer and reader | one cell group per file, merged into one library per supply, one table template per cell grid; one timing group per arc state with `when` and `sdf_cond`, and for an input of several side states one more group without them that holds the slowest, point by point (non_unate for xnor2_1); a cell that misses the between-points bound is left out and must stand on the pending list; tables read back for comparison with an earlier build |
| Design check | the 4-bit ripple-carry adder of `designs/` mapped by Yosys onto the nominal library (`synth`, `abc -liberty`) and onto the near-threshold library, and timed by OpenSTA at each supply, which writes SDF and reads it back; at V_NT the input slew is the nominal one times k_grid and the load is the nominal one, and every slew and load on the worst path must lie inside the library's grid; a library of fewer than three cell classes, which ABC's read_lib refuses, is mapped by `abc -g` onto the Yosys gates that its cells match and then by techmap onto those cells |
| V_DDmin predictor | sigma_pn of every stage by eq. (20) in the paper's reading and in a network reading that weighs every device of the stage by its measured shift of V_IL and V_IH; the margins f and g in the fit reading (eqs. (9) to (13) with the fitted eq. (1)) and in the curve reading (each stage's own transfer curve, interpolated between ladder supplies); the normal CDF to 1e-15 relative, P_INV by eq. (28), the closed forms of eqs. (37), (40) and (41), the exact solution of eq. (29), blocks by eq. (42), the near-threshold supply rule, and `gist-floor vddmin`, which prints the carried prediction first |
| Monte Carlo reference | one deck a sample (100 samples, the kit's mismatch section, a seed each) with a chain kind of every cell tapped at 3, 9 and 27 cells and loaded by one more cell, the block kind as one chain per length, and a lone copy of every arc state on its own supply; a sweep window from the curve-reading predictions; V_DDmin per tap by the paper's 50 % criterion, medians and 90th percentiles with bootstrap bands, a ramp of the chain supply for a sample whose sweep fails, and the CPU of every sample deck |
| Model Monte Carlo | chains of equivalent inverters built from the fitted eq. (1), with no ngspice run: offsets drawn through eq. (20) by the tool's own generator, each stage's DC output solved from eq. (5) by a bracketed Newton iteration, V_DDmin per sample and tap by bisection with the 50 % criterion; the stage failure probability integrated over rays of the offset plane, [1 - p]^N = Y for any N and Y, blocks by eq. (42); `gist-floor vddmin -method closed|exact|model` |
| V_DDmin gate | both readings of the margins (each the larger of its closed form and its exact eq. (29), or eq. (42) for a mixed kind), the model chains, the stage answer and the chain-calibrated intercept against the medians at every length, with the specification's 10 % bound; each kind carries the first device-only prediction that meets it, of the fit reading, the curve reading and the model, and the calibrated intercept is reported and never carried; the carried prediction at a yield of 0.9 beside the chains' 90th percentile; the design point of every cell in both readings |
| Near-threshold tables | the supply V_NT by rule (twice the largest design-point V_DDmin over every arc state, closed form and exact value in both readings of the margins and the model, in the network reading, rounded up to 50 mV); DC current grids of each stage at V_NT and 1.20 V, and of each transistor over its moving terminals at V_NT; node capacitances from an AC analysis with every node forced; methods A (eq. (3) scaling), B (eq. (1) transient, one stage only), E0 and E2 (one node a stage on the stage's network grid, with its C_out and C_m fitted at 1.20 V or to the direct runs at V_NT), M0 and M2 (every node of the arc's stages integrated on per-device currents, with the AC capacitances or four capacitances fitted to the delay and transition of the same runs); two fitting runs per edge table of one stage (the fastest and slowest slew at the smallest load) and four of two stages (at the largest load too); 12 scoring runs per edge table (13 for inv_1 rise) and the method of least worst error within 5 % or 2 ps written, the cheaper on a tie within 0.1 %; a time-scaled slew axis refined where the method's own look-up misses by 2.5 % and reaching every transition at max_capacitance; the library `gist_floor_tt_0p40V_25C` and `signoff/near_threshold.toml`, both generated; inv_1, nor2_1 and buf_8 in CI, nand3_1, a21oi_1 and xnor2_1 as well in `make full` |
| Planted faults | four patches in `tests/faults/` that signoff's faults check plants in a copy, and `tests/faults.test`, which measures the V_DDmin move of each predictor fault |
| Results report | `doc/results.md`, with the cost of the anchor stage, its comparison with the build at 1363c0d, the extraction and the V_DDmin predictions |
| CI | `.ci/run`, with the wall time, decks, transients, ngspice CPU seconds and peak memory of every stage |

The anchor deck runs one arc state, output edge and slew, and loops over the loads. Each load's largest time step is the output transition measured at the load below it over 20, and its stop time follows from the same transition, so that a slow edge is not simulated in 2 ps steps. The input ramp is drawn in ten equal pieces, whose corners ngspice takes as breakpoints, and the input charge is integrated by a 1 fF capacitor in the deck. A refinement round simulates only the points that no earlier round ran.

The extraction splits each cell into channel-connected stages and finds, by a switch-level run of the netlist, the stages that switch with each arc state, with the level of every other gate. Each stage gets one deck per ladder supply, built from the cell's own transistor lines. It forces the stage's input and output over a 41 by 41 grid, takes the pull-down and pull-up currents from sources of their own, and forms inside ngspice the sums of the linear form of eq. (1) over the points with V_DS of at least 0.1 V_fit. The tool solves them for ln beta, n and eta of each network, with the exact (1 - exp(-V_DS/U_T)) factor kept. The same deck sweeps the stage with its output free. One more deck per arc state and supply sweeps the whole cell from -0.5 to 1.5 times the supply, with every gate behind a zero-volt source of its own and the inner stage nets probed. V_IL and V_IH are found in ngspice as the points of unity gain, by central differences and linear interpolation between sweep points. A curve with no unity-gain point is recorded as having no gain, and one with one or three or more is an error of its arc state.

The predictor reads the extraction files only. P_INV of a stage is max(0, 1 - Phi(-f/sigma_pn,IL) - Phi(g/sigma_pn,IH)), with the parameters and spreads interpolated to the supply, and a cell of several stages multiplies the P_INV of its stages. The margins are read in two ways. The fit reading takes f and g from eqs. (9) to (13) with the fitted parameters, through eq. (24). The curve reading takes f = 2 (V_OH - V_IL) and g = -2 (V_IH - V_OL) of the stage's own transfer curve at each ladder supply, interpolated linearly, with P_INV = 0 below the lowest supply from which the stage has gain, and its closed forms take a_f, a_g, b and c from the lines through the margins at the two ladder supplies that bracket the answer. The closed form is the larger of eq. (37) and the branch that the sign of b selects, with its parameters taken at its own answer by fixed-point iteration. The exact solution is found by bisection, between the supply where f = g and the top of the ladder, and both ends are checked first. An answer outside the fitted supplies, or below the lowest supply at which a stage has gain, is reported as out of range and never moved.

For the network reading, every stage deck sweeps its free stage twice more per device, with its threshold stepped by +sigma_VT/4 and -sigma_VT/4 through a zero-volt source in its gate. A device's weight is the central difference of V_IL (or V_IH) per volt of threshold over that of its network's switching device, and the networks' spreads combine by eq. (20). A supply where a stepped curve loses its gain, or a weight lies below -0.1, has no network reading, which leaves nand3_1 without one at 0.12 V. The network reading misses its one-point check, 200 fixed-seed draws of every gate source of a lone nand3_1 at 0.15 V, by 16.1 % and 16.8 % against the 10 % asked. The results therefore carry the paper's reading and give the network reading beside it.

The Monte Carlo reference sweeps the chain supply twice per sample deck, with the chain inputs at 0 and at the supply, and measures the last upward crossing of |dV_out| = V_DD/2 at every tap. The chain decks use KLU and stop a failing sweep after fifty iterations, one gmin step, no source stepping and no transient operating point; such a sample is run again as a ramp of the chain supply over 1 s, retried once at a quarter of the step. The check stage scores every prediction against the medians and chooses, per chain kind, the first device-only prediction that meets the bound at every length: the fit reading, the curve reading or the model. Only that choice is read from the study, and every carried value is computed from the extraction files. The check stage also refits one intercept per cell to the medians at 3 and 9 cells only, as a reported comparison that is never carried. CI runs a chain kind of every cell (inv_1, nor2_1, nand3_1, a21oi_1, xnor2_1 with B = 0, buf_8 and the inv_1 / nand3_1 block), tapped at 3, 9 and 27 cells, and sweeps from 0.7 times the smallest curve-reading prediction at 3 cells to 1.5 times the largest at 27 cells in 1 mV steps. `make full` adds the lengths 81, 243 and 729, xnor2_1 with B = 1, the alternating kind, and one deck per kind alone for its cost; the report shows that run when it finds it in the build's folder `full`.

The model stage builds every chain kind of the study from the extraction files, with the stages of each cell's arc state, and draws the two offsets of each stage as u = X_n - X_p, with the sigma_pn that eq. (20) gives, and an independent common part. It searches the supplies of the chain study's sweep, in the reading of the threshold spread that the results carry. The stage answer takes one stage with its input at a level of the nominal chain and every other stage nominal, and counts it failed where its output stays on the near side of the next stage's switching threshold. A model whose chains and stage answer both meet the bound carries the kind, and its design-point value is the stage answer.

OpenSTA writes an SDF COND entry only for a timing group with `sdf_cond`, and without one it read every IOPATH of an input back onto all of that input's arcs, so that the last and fastest side state of a21oi_1 B1 replaced the slowest and cut the adder's arrival from 0.7793 to 0.6969 ns. Each conditional group therefore carries `sdf_cond` in the kit's form (for example `A1 == 1'b1 && A2 == 1'b0`).

The nt stage sweeps each stage's input over the rails (a later stage's input, an earlier stage's output, from -0.25 to 1.25 times the supply) and its output from -0.6 to 1.6 times the supply in 80 by 176 steps, at V_NT and at 1.20 V, and reads both network currents. On an arc of two stages E0 and E2 integrate one node a stage, each stage's output driven by its network grid and coupled to the node that drives it. The one-node E model integrates (C_load + C_out + C_m) dV_out/dt = I_p - I_n + C_m dV_in/dt by classical Runge-Kutta with bilinear look-up in the grids, each step moving the output by at most 0.2 % of the supply and the input by at most 2 % of the ramp. The multi-node model keeps every internal net of the arc's stages as a state of its own, with the output of an earlier stage (net1 of buf_8 and of xnor2_1 with the other input at 1) among them. Each node has a ground capacitance and a coupling to every moving gate of its transistors, the input or an earlier stage's output, so that the capacitances form a matrix when two nodes couple. Each transistor's drain current is read from a grid over its moving terminals (gate, source and drain over the same steps as the network grids, a gate driven by an earlier node from -0.25 to 1.25 times the supply, the third terminal of a transistor with three in steps twice as long). It integrates all nodes together by a two-stage Rosenbrock scheme, which is L-stable, so that a stack node much faster than the output does not bound the step, with each step moving every node by at most 0.4 % of the supply, from the nodes' DC solution. The device decks print each sweep as one vector, a grid over three voltages runs in parts of 4 drain levels so that the logs of one batch of runs, which the stage holds at once, stay small (about 57 000 currents a log for nor2_1 B, 86 000 for xnor2_1), and a transistor with the same terminal roles gives the same deck in every cell, so the cache serves one run to all of them. The fits and points of both models run in child processes of `gist-floor nt-work`, as many at once as the ngspice runner has workers. Direct runs at V_NT use the anchor deck with its first step and settling time scaled by twice method A's k. A fit that finds no capacitances leaves its method without a value on that edge, and the stage prints its message. A cell with an edge table that no method brings within the bound is left out of the near-threshold library and stands on the pending list with every method's worst error. The delay spread is not built yet. Each of them stands on the pending list in `signoff/pending`, with its reason.

## 3 Results of this release

The figures below come from the runs named in the last column, on this project's 8-core machine. The generated report `doc/results.md` was written by `gist-floor report` from the build of the six-core CI run on a clean clone at 8f56d70, made from an empty cache on 6 workers, and `doc/liberty/` holds the committed Liberty samples of both libraries, which signoff's rebuilt checks hold to the built ones.

| Figure | Value | Made by |
|---|---|---|
| sign-off verdict of the anchor library of six cells | SIGNOFF PASS (logic 6 of 6, liberty 22 of 22, arcs 164 of 164, reference, rebuilt, faults 4 of 4) | `signoff run signoff/nominal.toml` at the commit that added the four cells |
| kit median error (`kit_median_error_tt_plain_pct`) | 4.00 % over the six cells (the specification's bound is 25 %) | the same run |
| kit median error per cell | inv_1 6.81 %, nor2_1 4.86 %, nand3_1 4.06 %, a21oi_1 4.47 %, xnor2_1 2.33 %, buf_8 10.65 % | median of \|own - kit\| / kit over the entries of that run's `models/reference.tt.csv`, split by cell |
| grids after refinement | inv_1 13 x 15, nor2_1 14 x 15, nand3_1 13 x 15, a21oi_1 14 x 15, xnor2_1 11 x 14, buf_8 8 x 8 | `gist-floor anchor`, `doc/results.md` section 2 |
| worst between-points error | from -2.42 % (buf_8 cell_fall) to +3.12 % (xnor2_1 fall_transition) against the bound of 5 % or 2 ps | the same |
| anchor cost of all 16 arc states | 1255 s of ngspice CPU, about 10.5 minutes of wall time on two workers | `doc/results.md` section 3 |
| adder mapped by abc | 23 cells (a21oi_1 4, inv_1 7, nor2_1 4, xnor2_1 8); worst path a[0] to cout through 10 cells, 0.7793 ns, the same with the SDF read back | `make design`, `doc/results.md` section 8 |
| adder at V_NT (0.40 V) | CI library (inv_1, nor2_1, buf_8): 45 cells (inv_1 17, nor2_1 28) by `abc -liberty`, worst path a[0] to cout through 13 cells, 171.2603 ns; six-cell library of make full: 23 cells (a21oi_1 4, inv_1 7, nor2_1 4, xnor2_1 8), worst path b[0] to cout, 193.8134 ns; both at an input slew of 25.573 ns (0.107 ns times k_grid 239.0) and 0.0115 pF, the same with the SDF read back | `gist-floor design -corner near_threshold` on the CI build's nt stage at 1665ece and on the make full nt stage above |
| buf_8 through its inner net, second simulation | 61.7 ps to net1 and 26.3 ps to X, 88.05 ps in all against the table's 88.05 ps at 0.107 ns and 11.5 fF | test buf8-inner-net |
| ngspice CPU of the inv_1 anchor stage, after over before | 0.157 (33.7 s against the median 214.5 s of three runs at 1363c0d) | `doc/results.md`, section 4 |
| peak memory of the anchor stage | 20.9 MB (inv_1) to 63.9 MB (a21oi_1), against 2950 MB for inv_1 at 1363c0d | `doc/results.md`, sections 3 and 4 |
| cache per arc state | 206 kB (buf_8) to 652 kB (a21oi_1), against 343 MB for inv_1 at 1363c0d | the same |
| inv_1 table entries against 1363c0d | 774 of 780 within 0.5 %; the other six are 0.6 % to 1.5 % off a ten times finer step at 1363c0d and within 0.11 % of it now | `doc/results.md` section 4, test anchor-previous-entries |
| finer-step check at the four grid corners, both edges | every delay, transition and capacitance within 0.08 % of a ten times finer step | test anchor-finer-step |
| extraction of all six cells | 560 decks (16 arc states and 19 stage fits at 16 supplies, each stage deck with two more sweeps per device for the network reading), 424.9 s of ngspice CPU on four workers beside two other CI runs, at most 25.9 MB per stage; no fit or curve failed | `doc/results.md` section 5.7 |
| inv_1 fit at 0.10 V | n_n 1.460, eta_n 0.085, n_p 1.519, eta_p 0.071, beta_p/beta_n 3.86, b -51.7 mV, RMS of ln I 0.0022 and 0.0055 | `doc/results.md` sections 5.2 and 5.4 |
| lowest ladder supply with gain | inv_1 and nor2_1 0.06 V, buf_8 0.07 V, a21oi_1 0.09 V (A1, A2) and 0.06 V (B1), xnor2_1 0.09 V (one stage) and 0.10 V (two stages), nand3_1 0.12 V | `doc/results.md` section 5.1 |
| eqs. (9), (10), (12), (13) against the stage curves | worst error over the ladder from -10.0 mV (inv_1, V_IH at 0.50 V) to -33.8 mV (nand3_1, V_OL at 0.12 V) | `doc/results.md` section 5.3 |
| fit by hand at two grid points, inv_1 at 0.20 V | n 1.428 and 1.500 against the fitted 1.447 and 1.509, eta of the pull-down 0.088 against 0.085, all within 5 %; eta of the pull-up 0.047 against 0.054 (13 %), a listed miss | tests fit-hand-n-* and fit-hand-eta-*, `tests/misses` |
| V_IL and V_IH of inv_1 at 0.10 V, 400 against 4000 steps | 57.56 and 91.44 mV, within 0.007 mV of the finer run | test curve-second-simulation |
| inv_1 at 0.06 V | V_IL 45.3 mV, V_IH 65.0 mV above the rail, flagged | test curve-inv-60mv |
| V_DDmin of chains at a yield of 0.5, exact eq. (29) | inv_1 81.3 and 100.9 mV at 3 and 81 stages, nor2_1 87.3 and 105.1 mV, buf_8 78.1 and 88.3 mV, a21oi_1 136.4 and 149.1 mV, xnor2_1 139.7 and 151.7 mV, nand3_1 152.1 and 165.9 mV | `make predict`, `doc/results.md` section 6.2 |
| closed form against exact | within -0.3 % to +3.2 % at 3 to 81 stages, -2.2 % to -4.2 % at the design point (10^6 gates, 99.9 %) | the same |
| near-threshold supply by rule | 0.40 V, twice the exact 198.6 mV of nand3_1 (C switching) at the design point | the same, section 6.4 |
| normal CDF against 25-digit values from -37.5 to 9 | worst relative error 4.4e-16 | test normal-reference |
| network reading, central differences of sigma_VT/4 | nand3_1 A at 0.15 V: held-on NMOS weights 0.482 and 0.513 on V_IL and V_IH (0.495 and 0.525 from steps of a whole sigma_VT), sigma_pn,IL 16.7 mV against 13.83 mV; no reading at 0.12 V, where the held-on and off devices weigh -0.74 and -0.60 on V_IH (a listed miss); at 81 stages the exact nand3_1 answer of the fit reading rises by 2.36 mV, inv_1 and buf_8 do not move | `doc/results.md` section 5.5, tests weight-second-simulation, network-spread-low and readings-agree-* |
| one-point check of the network reading | V_IL and V_IH spreads of 200 draws 9.68 and 10.00 mV against sigma_pn/2 of 8.34 and 8.56 mV (+16.1 %, +16.8 %), a listed miss; with doubled held-on weights -16.6 % and -18.3 % | tests network-check and network-check-planted |
| Monte Carlo medians at 3 and 27 cells (100 samples) | inv_1 67.1 and 77.6 mV, nor2_1 69.3 and 79.8 mV, nand3_1 139.2 and 143.8 mV, a21oi_1 105.5 and 113.4 mV, xnor2_1 110.3 and 117.8 mV, buf_8 69.5 and 71.7 mV, the inv_1 / nand3_1 block 134.9 and 142.8 mV; sweep 48 to 218 mV; no sample needed the ramp; xnor2_1 with B = 1, in make full only since 6378403, gave 111.2 and 119.8 mV at 8d4844b | `make chains`, `doc/results.md` section 7.1 |
| CPU of a sample deck | 13.0 s of ngspice CPU at the median and 17.8 s at the largest on four workers (seven kinds tapped to 27 cells), against 21.3 and 38.1 s with xnor2_1 with B = 1 as well, and 33 to 36 s for the five kinds tapped to 81 cells of b17f490 | `make chains`, `doc/results.md` section 7 |
| V_DDmin gate, bound 10 % | the curve reading meets it for every CI kind at 3 to 27 cells, within -1.0 % to +4.1 % (inv_1 +3.0 % to +4.1 %, nor2_1 -1.0 % to +1.4 %, nand3_1 +0.3 % to +1.3 %, a21oi_1 -0.5 % to -0.4 %, xnor2_1 -0.8 % to +0.1 %, buf_8 -0.2 % to +3.5 %, the block +0.7 % to +3.9 %), and every kind carries it; the fit reading misses every kind by +8.1 % to +28.2 % (listed); the chain-calibrated intercept, reported only, lies within -1.8 % to +5.0 % | `make check`, `doc/results.md` section 7.1 |
| carried prediction at a yield of 0.9 against the chains' 90th percentile | within -3.4 % (xnor2_1 at 3 cells) to +3.3 % (buf_8 at 27 cells); reported, not gated | the same |
| design point (10^6 gates, 99.9 %), both readings | fit reading inv_1 146.1, nor2_1 147.3, nand3_1 198.6, a21oi_1 184.0, xnor2_1 185.6, buf_8 114.4 mV; curve reading 125.2, 121.8, 169.0, 145.6, 152.4 and 95.9 mV, each the larger of its closed form and exact value | the same |
| model chains against the Monte Carlo medians (100 samples, seeds 3001 to 3100) | inv_1 +0.5 % to +1.7 %, nor2_1 +0.5 % to +1.4 %, buf_8 -0.7 % to -0.5 %, a21oi_1 -3.6 % to -2.8 %, xnor2_1 -3.5 % to -1.8 %; nand3_1 -10.6 % to -9.5 % and the block -10.5 % to -9.1 % (misses, listed) | `make model check`, `doc/results.md` section 7.1 |
| model chains with every offset zero against ngspice chains without mismatch | inv_1 and buf_8 -0.6 % to -0.7 %, nor2_1 +1.8 % to +2.2 %, a21oi_1 and xnor2_1 -0.9 % to -1.5 %, nand3_1 -8.7 % to -8.9 %, from the fit of eq. (1) to the stacks | test chain-nominal-second, `doc/results.md` section 7.2 |
| stage answer against the Monte Carlo medians | buf_8, a21oi_1, xnor2_1 and nor2_1 within -7.5 % to +6.6 %; inv_1 +3.2 % to -10.8 %, nand3_1 -9.9 % to -12.8 %, the block -7.0 % to -12.2 % (listed); against the model chains' own medians it misses for inv_1 at 27 cells (a listed miss) | `make check`, test stage-vs-chains |
| stage answer at the design point (10^6 gates, 99.9 %) | inv_1 123.6 mV, nor2_1 115.2 mV, nand3_1 164.9 mV, a21oi_1 141.3 mV, xnor2_1 153.8 mV, buf_8 86.0 mV | `make model` |
| near-threshold supply of the carried predictions | 0.35 V, twice the curve reading's 169.0 mV of nand3_1 (B switching) at the design point, with every cell carried; the library's own supply follows the rule over every prediction | `make check`, `doc/results.md` section 7.1 |
| stage probability against the strip's exact Gaussian probability | within 1e-6 relative at 0.08 and 0.15 V (inv_1) | test stage-probability-strip |
| CPU of the model chains of every CI kind at 100 samples against one ngspice sample deck | 14.5 s against 24.5 s, ratio 0.59 | test model-cost, `make test` on 8 cores |
| lone copies against the paper's Fig. 6 | V_IL spreads of inv_1 7.05 mV and nand3_1 A 8.72 mV against sigma_pn/2 of 6.92 mV (paper) and 6.92 and 8.34 mV (network) | `doc/results.md` section 7.3 |
| near-threshold supply | 0.40 V, twice the fit reading's exact 199.6 mV of nand3_1 (C switching) in the network reading, rounded up | `make nt` |
| near-threshold methods, worst error over the scoring runs (delay and transition), CI cells | inv_1 rise (13 runs, with the draw's point): B +23.4 %, E0 -5.0 %, M0 -0.6 %, E2 -0.5 %, M2 +0.1 %; inv_1 fall: B -20.6 %, E0 +4.9 %, M0 +0.9 %, E2 +0.8 %, M2 +0.2 %; nor2_1 A rise and fall: E0 +22.7 % and +38.0 %, E2 +44.0 % and +31.4 %, M0 +1.2 % and +1.1 %, M2 -0.1 % and +0.1 %; nor2_1 B: E0 +4.9 % and +4.6 %, E2 -1.0 % and -0.1 %, M0 +0.5 % and +0.8 %, M2 -0.3 % and -0.1 %; written by M2, nor2_1 B fall by E2 (tie within 0.1 %) | `make nt` in the six-core CI build at 8f56d70, `doc/results.md` section 9 |
| near-threshold methods, make full cells | nand3_1 (A, B, C), a21oi_1 (A1, A2, B1 in three states) and xnor2_1 (A and B, each with the other input at 0 and 1): no one-node method meets the bound on 18 of the 24 edge tables (E0 up to +58.0 %, E2 up to +85.7 %, and E0 finds no capacitances for xnor2_1 B fall with A = 0); M0 lies within 3.12 % and M2 within 0.72 % on every table; the tables written lie within 0.72 % (nand3_1 A fall by M2); 56187 E-model integrations, 5438 s of CPU in the worker pool and 800 s of ngspice CPU for all six cells | `gist-floor nt -full 1` at 1665ece on the upstream stages of the CI build at 6521a41 |
| arcs of two stages | buf_8 rise and fall: E0 +15.6 % and +15.4 %, E2 +0.5 % and +3.5 %, M0 +2.5 % and +3.2 %, M2 -0.3 % and -0.2 %; xnor2_1 with the other input at 1 (A and B): E0 up to +58.0 %, E2 -16.0 % to +16.2 % (on the output stage's grid with A at the complement of net1, listed), M0 within 1.66 %, M2 within 0.56 %; every one written by M2; method B has no value on them (listed) | the same |
| near-threshold library | CI: inv_1, nor2_1 and buf_8, SIGNOFF PASS (logic 3 of 3, liberty 13 of 13, arcs 36 of 36, rebuilt; reference not applicable); make full: all six cells, SIGNOFF PASS (logic 6 of 6, liberty 22 of 22, arcs 164 of 164; rebuilt against a copy of the same file) | `signoff run signoff/near_threshold.toml`, the full library in a copy of the tree |
| buf_8 through its inner net at V_NT, second simulation | at 21.76 ns and 30.64 fF, 18.92 ns to net1 and 8.79 ns to X, 27.707 ns in all against the written 27.717 ns (+0.04 %, M2); net1 at X's 50 % crossing 28.74 mV direct against 29.05 mV by M2 | test buf8-inner-net-nt |
| the draw's point, inv_1 rise at 92.67 ns and 1.10 fF | written table against the direct run: delay -0.21 %, transition -0.05 % (the E0 table of the last release: -5.05 % in transition) | test draw-point |
| E model against a direct run, inv_1 fall at 598 ns and 1 fF | delay -0.19 %, transition +0.19 % (M2) | test liberty-second-simulation |
| E model numerics | one-node: halving the step limits moves no result by 0.01 %, halving the grid steps by at most 0.033 %; multi-node: halving the node step moves nor2_1 A by at most 0.049 %, halving the third axis of the three-voltage grid moves nor2_1 B by at most 0.101 %; the two-node hand case within 0.146 %; two linear stages in series against their closed form within 0.0096 %, and with 3 fF between them against the exact solution within 0.0118 % | tests transient-step-halving, grid-step-halving, node-step-halving, third-axis-halving, two-node-hand, two-stage-hand |
| stack node against a direct run, nor2_1 A rise at the fastest slew and 1 fF | net1 at the output's 50 % crossing 372.78 mV (M2) against 372.87 mV | test stack-node-second-simulation |
| planted faults | all four fail the tests under signoff's faults check; move of the fit reading's closed form on nand3_1 at the design point: b sign -34.4 %, Celsius -56.8 %, sigma_p + sigma_n +9.2 % (under the 10 % asked, listed); move of the carried curve reading there: +0.0 %, +0.0 % and +9.2 % (listed), because the curve margins hold no U_T and its exact value lies above its closed form; the sigma_p + sigma_n patch moves the stage answer of buf_8 at the design point by +19.2 % | `signoff run signoff/nominal.toml`, tests/faults.test |
| wall time of tests, flow and sign-off on 4 cores (`taskset -c 4-7`), HOME empty | 1462 s, 4 s and 115 s (26.4 minutes in all); the tests include every stage, the chains stage 369 s, the anchor stages 418 s, the nt stage 155 s | `bash .ci/run` on a clean clone at 3e1bc7a, beside the two-core run below |
| the same on 2 cores (`taskset -c 2,3`) | 2392 s, 3 s and 76 s (41.3 minutes in all); the chains stage 704 s, the anchor stages 904 s, the extract stages 234 s, the nt stage 209 s, the test files about 260 s in two processes | `bash .ci/run` on a clean clone at 3e1bc7a, HOME empty |
| the same on 2 cores at the final review commit | 2263 s, 2 s and 74 s (39.1 minutes in all); the chains stage 831 s, the anchor stages 715 s, the extract stages 200 s, the nt stage 203 s | `taskset -c 0,1 bash .ci/run` on a clean clone at 74e0f92, HOME empty, beside a six-core run that was green in 1195 s |
| wall time of tests, flow and sign-off on 2 cores (`taskset -c 0,1`), HOME empty, with the multi-node model | 2416 s, 2 s and 116 s (42.3 minutes in all, 2538 s with set-up); the chains stage 779 s, the anchor stages 763 s, the extract stages 261 s, the nt stage 252 s (peak memory 270.9 MB) | `bash .ci/run` on a clean clone at 3f525e9, beside the six-core run below |
| the same on 6 cores (`taskset -c 2-7`) | 1276 s, 3 s and 83 s (22.8 minutes in all); the chains stage 307 s, the anchor stages 362 s, the nt stage 165 s (peak memory 377.7 MB) | `bash .ci/run` on a clean clone at 3f525e9 |
| wall time of tests, flow and sign-off on 2 cores (`taskset -c 4,5`), HOME empty, with buf_8 in the near-threshold library and the adder timed at V_NT | 2688 s, 3 s and 79 s (46.3 minutes in all, 2775 s with set-up); the chains stage 891 s, the anchor stages 603 s, the extract stages 217 s, the nt stage 559 s (peak memory 276.5 MB) | `bash .ci/run` on a clean clone at b689281, beside a two-core run of e87d717 on cores 2 and 3 for most of its time |
| the same with grids over three voltages in parts of 4 drain levels | 2245 s, 3 s and 73 s (38.8 minutes in all, 2326 s with set-up); the chains stage 688 s, the anchor stages 816 s, the extract stages 197 s, the nt stage 437 s (peak memory 193.5 MB) | `bash .ci/run` on a clean clone at bf0d3e0, `taskset -c 0,1`, HOME empty, beside a make full nt stage on cores 4 to 7 |
| two-core CI before the cuts of the chain study | 3038 s (50.6 minutes) at 8d4844b, with the chains stage 1149 s for eight kinds; 3487 s for set-up and tests at bc80346, with the chains stage 1780 s for five kinds tapped to 81 cells | `bash .ci/run` on clean clones, `taskset -c 2,3` and `0,1` |

## 4 Operation

The two commands below do all set-up on a fresh machine. `make` runs the main job on the embedded default configuration (`config/default.tcl`), and `make test` runs the extract, predict, chains, model, check, anchor and nt stages, whose results the tests read, and then the tcltest suite, which must pass. `make full` runs the flow with every chain kind, the lengths 81, 243 and 729 and the near-threshold tables of nand3_1, a21oi_1 and xnor2_1 as well in `build/full`, outside CI. Every stage prints its decks, ngspice CPU seconds, own CPU seconds and peak memory when done, and the chains, anchor and nt stages print the runs done of their total about every tenth while they run.

```sh
make
make test
```

The predictor answers a user from the extraction of the build. A chain of one cell kind is given by its cell, gate count and yield, and a block by its cell and count pairs, which eq. (42) combines. The carried prediction is printed first, labelled with its reading, where the check stage has chosen one for the cell's chain kind, and then every other prediction, each labelled. `-margins fit` or `curve` prints one reading of the margins, `-reading paper` or `network` chooses the spread, and `-method closed`, `exact` or `model` prints one method; the model method is the stage answer.

```sh
tclsh bin/gist-floor vddmin -cells sg13g2_inv_1 -gates 45 -yield 0.5
tclsh bin/gist-floor vddmin -cells sg13g2_nand3_1 -gates 81 -yield 0.5 -margins curve
tclsh bin/gist-floor vddmin -mix {sg13g2_inv_1 40 sg13g2_nand3_1 41} -yield 0.5
tclsh bin/gist-floor vddmin -cells sg13g2_buf_8 -gates 1000000 -yield 0.999 -method model
```

CI runs the main job, the tests and sign-off in one command.

```sh
bash .ci/run
```

Sign-off is made by the project's `signoff` command, with `signoff run signoff/nominal.toml` for the anchor library and `signoff run signoff/near_threshold.toml` for the near-threshold one, which the nt stage generates and `make sample` copies. The last line of its output is the verdict. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure stands on `signoff/pending`.

The ngspice runner sets `PDK=ihp-sg13g2` for every run, so the `PDK` variable of the shell is not used. Built files go under `build/`, and deleting `build/cache/` changes no result.

## 5 Requirements

The tools in the table below must be on the path.

| Tool | Version or note |
|---|---|
| tclsh | 8.6, with tcltest and the sha256 package of tcllib |
| ngspice | 45, with the IHP SG13G2 PDK at `$PDK_ROOT/ihp-sg13g2` (`PDK_ROOT` defaults to `/opt/pdk`) |
| yosys | synthesis and mapping of the design check |
| sta | OpenSTA, timing of the design check |
| make | GNU make |
| gnuplot | the histograms of the results report, from Debian's gnuplot-nox |
| coreutils | GNU coreutils, and `getconf` of the C library for the clock tick of `/proc` |
| signoff | the project's sign-off command |

## 6 Layout

The repository is laid out as shown below. The folders under `lib/` follow the stages of the flow.

| Path | Contents |
|---|---|
| `bin/` | command-line entry, one subcommand per stage |
| `lib/core` | error reporting, configuration loading, data files between stages, CPU time and peak memory from `/proc` |
| `lib/spice` | deck writer, runner, measure parser, result cache |
| `lib/kit` | PDK paths, corner libraries, cell netlist reader, mismatch statistics |
| `lib/extract` | function recognition, stage split, fits of eq. (1), unity-gain points of transfer curves |
| `lib/variation` | threshold spread of each stage's networks in both readings, eq. (20), fixed-seed normal draws |
| `lib/vddmin` | normal CDF, P_INV, closed forms, exact and mixed V_DDmin, near-threshold supply rule, chain Monte Carlo, model chains and stage failure probability, calibrated intercept and the V_DDmin gate |
| `lib/timing` | anchor tables, table lookup and refinement |
| `lib/nt` | near-threshold supply rule, network and device current grids, node capacitances, the one-node and multi-node table-current transients and their capacitance fits, methods A, B, E0, M0, E2 and M2, scoring and tables |
| `lib/liberty` | Liberty writer and merge, table reader |
| `lib/report` | results report and its extraction section |
| `lib/design` | Yosys and OpenSTA design check |
| `decks/` | SPICE deck templates |
| `config/` | cell list, grids, supplies, seeds and chain lengths |
| `designs/` | Verilog designs for the mapping check |
| `sta/` | Yosys script and OpenSTA Tcl |
| `signoff/` | sign-off configurations and the pending list |
| `tests/` | tcltest files, with `cases/` (inputs written here), `fixtures/` (files taken from elsewhere) and `faults/` (planted-fault patches) |
| `doc/` | datasheet-style documents, including the design review findings and their coverage, and in `doc/previous/` the Liberty sample and anchor cost of the build at 1363c0d |
| `build/` | built files, not committed |
