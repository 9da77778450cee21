# =============================================================================
# default.tcl
# Embedded default configuration of gist-floor
# =============================================================================

# ---- kit and operating point -------------------------------------------------
dict set config kit            ihp-sg13g2
dict set config corner         tt
dict set config model_section  mos_tt
dict set config mismatch_section mos_tt_mismatch
dict set config temperature    25
dict set config vnom           1.20

# ---- cells -------------------------------------------------------------------
dict set config cells {
    sg13g2_inv_1
    sg13g2_nor2_1
    sg13g2_nand3_1
    sg13g2_a21oi_1
    sg13g2_xnor2_1
    sg13g2_buf_8
}

# Cells that have anchor tables in this release.
dict set config anchor_cells {
    sg13g2_inv_1
    sg13g2_nor2_1
    sg13g2_nand3_1
    sg13g2_a21oi_1
    sg13g2_xnor2_1
    sg13g2_buf_8
}

# ---- supplies ----------------------------------------------------------------
dict set config vfit {
    0.04 0.05 0.06 0.07 0.08 0.09 0.10 0.12 0.15
    0.20 0.25 0.30 0.35 0.40 0.45 0.50
}

# ---- extraction --------------------------------------------------------------
# The fit deck sweeps input and output of a stage from 0 to V_fit in
# fit_steps steps each and keeps points with V_DS of at least vds_fraction
# V_fit. Transfer curves run from curve_low to curve_high times the supply in
# curve_steps steps. Both step counts must be even.
dict set config extract fit_steps    40
dict set config extract vds_fraction 0.1
dict set config extract curve_steps  400
dict set config extract curve_low    -0.5
dict set config extract curve_high   1.5

# ---- V_DDmin predictor -------------------------------------------------------
# Chains are predicted at the yield of a median; the design point is a block
# of design_gates gates at design_yield. The near-threshold supply is the
# lowest multiple of vnt_step at least vnt_factor times the largest
# prediction at the design point. Mixed kinds name an order and two cells.
# The reading of the threshold spread that the results carry: network, or
# paper while the network reading's one-point check misses, as it does now
# (test network-check, listed in tests/misses and signoff/pending).
dict set config vddmin reading      paper
dict set config vddmin yield        0.5
# The carried prediction is set beside the chains' 90th percentile at this
# yield; it is reported, not gated.
dict set config vddmin tail_yield   0.9
# Bound of the V_DDmin gate against the Monte Carlo median, the
# specification's 10 %, whose stated reason is the bootstrap spread of a
# 100-sample median; the paper's 11 % is printed beside it only.
dict set config vddmin gate_pct     10.0
dict set config vddmin paper_pct    11.0
dict set config vddmin design_gates 1000000
dict set config vddmin design_yield 0.999
dict set config vddmin vnt_factor   2.0
dict set config vddmin vnt_step     0.05
dict set config vddmin mixes {
    inv_nand3_alternating alternating {sg13g2_inv_1 sg13g2_nand3_1}
    inv_nand3_block       block       {sg13g2_inv_1 sg13g2_nand3_1}
}

# ---- anchor grid -------------------------------------------------------------
# Slews are 20 % to 80 % times in ns, loads in pF, both geometric. The largest
# time step of a point is the transition measured at the load below over
# steps_per_edge, and its stop time lies settle_edges such transitions, scaled
# by the load ratio, past the later of the ramp's end and the output's
# crossing. A deck's first load with no measured load below it takes the
# lesser of the full ramp over steps_per_edge and max_step_ps, and a settling
# time of settle_base_ns plus settle_ns_per_pf times the load.
dict set config anchor slews   {0.0100 0.0220 0.0485 0.107 0.235 0.517 1.14 2.50}
dict set config anchor loads   {0.00100 0.00226 0.00510 0.0115 0.0260 0.0588 0.133 0.300}
dict set config anchor steps_per_edge  20
dict set config anchor settle_edges    8
dict set config anchor ramp_pieces     10
dict set config anchor max_step_ps     0.5
dict set config anchor settle_base_ns  0.5
dict set config anchor settle_ns_per_pf 20.0
dict set config anchor refine_pct      2.5
dict set config anchor refine_floor_ps 1.0
dict set config anchor arc_error_pct   5.0
dict set config anchor arc_error_ps    2.0
dict set config anchor refine_rounds   3
dict set config anchor capacitance_point {3 3}
dict set config anchor rail_tolerance  0.01

# ---- function recognition ----------------------------------------------------
dict set config function low_fraction  0.10
dict set config function high_fraction 0.90

# ---- network reading check ---------------------------------------------------
# A lone nand3_1 (A switching) at the lowest ladder supply where its curve has
# a peak gain of at least peak_gain, with draws fixed-seed draws of every gate
# source; the spreads of V_IL and V_IH must lie within limit_pct of
# sigma_pn/2 of the network reading.
dict set config network check_cell    sg13g2_nand3_1
dict set config network check_arc     sg13g2_nand3_1/A/B1C1
dict set config network peak_gain     2.0
dict set config network draws         200
dict set config network seed          1901
dict set config network limit_pct     10.0
# threshold steps of the weights, up and down, in sigma_VT
dict set config network step_fraction 0.25

# ---- Monte Carlo -------------------------------------------------------------
# Sample i of the reference takes seed seed_base + i. Each chain kind switches
# one arc state per cell (pin/side); a block kind is one chain per length.
dict set config seeds_ci       100
dict set config seed_base      1001
dict set config chain_kinds {
    inv_1                 {cells sg13g2_inv_1   arcs A/none     order single}
    nor2_1                {cells sg13g2_nor2_1  arcs A/B0       order single}
    nand3_1               {cells sg13g2_nand3_1 arcs A/B1C1     order single}
    a21oi_1               {cells sg13g2_a21oi_1 arcs A1/A21B10  order single}
    xnor2_1               {cells sg13g2_xnor2_1 arcs A/B0       order single}
    xnor2_1_b1            {cells sg13g2_xnor2_1 arcs A/B1       order single}
    buf_8                 {cells sg13g2_buf_8   arcs A/none     order single}
    inv_nand3_alternating {cells {sg13g2_inv_1 sg13g2_nand3_1} arcs {A/none A/B1C1} order alternating}
    inv_nand3_block       {cells {sg13g2_inv_1 sg13g2_nand3_1} arcs {A/none A/B1C1} order block}
}
# CI runs a chain kind of every cell, each tapped at 3, 9 and 27 cells. One
# sample deck with all eight kinds took 24 to 25 s of ngspice CPU with three
# runs at once, against 33 to 36 s for the five kinds tapped to 81 cells of
# the build before, and the chains stage 1149 s of a 3038 s two-core CI run.
# xnor2_1 with B = 1 alone took 4.5 s of a deck's 24.3 s, the most of any
# kind, so it runs in make full with the taps at 81, 243 and 729 cells and
# the alternating mixed kind; buf_8 keeps a two-stage kind in CI.
dict set config chains kinds_ci   {inv_1 nor2_1 nand3_1 a21oi_1 xnor2_1 buf_8 inv_nand3_block}
dict set config chains kinds_full {inv_1 nor2_1 nand3_1 a21oi_1 xnor2_1 xnor2_1_b1 buf_8
                                   inv_nand3_alternating inv_nand3_block}
# The sweep runs from start_factor times the smallest curve-reading
# prediction of any kind at the shortest length to top_factor times the
# largest at the longest length, on the step grid. A tap that crosses
# outside fails its sample. At 1.25 times the largest prediction (207 mV) a
# nand3_1 chain of the first study (seed 1002) had no crossing at 81 cells,
# and its 3-cell tap crossed at 206 mV.
dict set config chains start_factor 0.7
dict set config chains top_factor   1.5
dict set config chains step        0.001
# A sample whose sweep fails is run as a ramp of the chain supply over ramp_s
# in ramp_points steps, and once more in four times as many when the ramp
# stops on a time step too small. On a converging sample (seed 1004) a ramp
# of 0.32 s to 207 mV lay within 0.43 mV of the sweep at 400 points, but
# 1.23 mV behind it at the 81-cell nor2_1 tap once the sweep reached 247 mV;
# the lag grows with the rate, so the ramp lasts 1 s.
dict set config chains ramp_s      1.0
dict set config chains ramp_points 400
dict set config chains lone_gain   2.0
dict set config chains resamples   1000
dict set config chains band_seed   77
# Samples of the study run again at a quarter of the sweep step.
dict set config chains finer_samples {0 1}
dict set config chain_lengths_ci   {3 9 27}
dict set config chain_lengths_full {3 9 27 81 243 729}
dict set config training_lengths   {3 9}
dict set config check_lengths      {27 81 243 729}

# ---- model Monte Carlo -------------------------------------------------------
# Model chains of equivalent inverters, sample i drawn from seed seed_base + i
# by the tool's own generator, over the supplies of the chain study's sweep.
dict set config model samples    100
dict set config model seed_base  3001

# ---- near-threshold tables ---------------------------------------------------
# Cells of the library written in CI, and in make full. Each cell brings
# all its arc states. nand3_1, a21oi_1 and xnor2_1 add twelve arc states,
# most with three to five nodes, and about 2000 E-model integrations an edge
# table (3188 s of CPU for inv_1, buf_8 and xnor2_1 against 383 s for inv_1
# and nor2_1), so they are written in make full only; buf_8 is the arc of
# two stages that CI writes.
dict set config nt cells_ci       {sg13g2_inv_1 sg13g2_nor2_1 sg13g2_buf_8}
dict set config nt cells_full     {sg13g2_inv_1 sg13g2_nor2_1 sg13g2_nand3_1 sg13g2_a21oi_1 sg13g2_buf_8 sg13g2_xnor2_1}
# Current grids of a stage: the input over the rails in grid_in_steps steps,
# the output from grid_out_low to grid_out_high times the supply in
# grid_out_steps steps.
dict set config nt grid_in_steps  80
dict set config nt grid_out_steps 176
dict set config nt grid_out_low   -0.6
dict set config nt grid_out_high  1.6
# Absolute current tolerance of the network grid decks at V_NT and at the
# nominal supply, where buf_8's output stage did not converge at 1e-15 A
# without source stepping.
dict set config nt grid_abstol         1e-15
dict set config nt grid_abstol_nominal 1e-13
# A gate driven by an earlier stage's node (buf_8, xnor2_1 with the other
# input at 1) runs from grid_gate_low to grid_gate_high times the supply in
# the input's step, because that node swings past the rails.
dict set config nt grid_gate_low  -0.25
dict set config nt grid_gate_high 1.25
# A device grid over three voltages takes its third axis, the drain, in
# steps this many times the output step. Halving the step of four moved M2
# of nor2_1 B by up to 0.37 %, that of two by up to 0.10 %.
dict set config nt grid_third_factor 2
# Drain levels of one run of a grid over three voltages. The stage holds
# the logs of one batch of runs at once: at 12 levels (about 170 000
# currents a log) the CI cells peaked at 439.2 MB on six workers, at 4
# levels at 283.5 MB, with the same library.
dict set config nt grid_part_levels 4
# Bound of a method on its scoring runs, the specification's 5 % or 2 ps.
dict set config nt bound_pct      5.0
dict set config nt bound_ps       2.0
# Scoring runs added to an edge table's fixed ones, {slew load} in ns and
# pF: the point where a random draw found the first inv_1 table 5.05 % low.
dict set config nt extra_scoring  {sg13g2_inv_1/A/none {rise {{92.67 0.0011}}}}
# A method's own table is refined, at most refine_rounds times, where its
# bilinear look-up misses the method at a midpoint by more than refine_pct.
dict set config nt refine_pct     2.5
dict set config nt refine_rounds  3

# ---- results report ----------------------------------------------------------
# The build that the anchor stage is compared with: its Liberty sample and the
# cost of its inv_1 anchor stage, measured from an empty cache.
dict set config report previous_liberty doc/previous/gist_floor_tt_1p20V_25C_1363c0d.lib
dict set config report previous_cost    doc/previous/anchor_1363c0d.tcl
dict set config report table_match_pct  0.5
# Entries of the previous build off by more than table_match_pct, which the
# test anchor-previous-entries runs again with a finer step.
dict set config report previous_checked {
    {sg13g2_inv_1 rise_transition 0.022  0.001}
    {sg13g2_inv_1 fall_transition 0.022  0.001}
    {sg13g2_inv_1 fall_transition 0.022  0.00163}
    {sg13g2_inv_1 fall_transition 0.022  0.00226}
    {sg13g2_inv_1 fall_transition 0.0485 0.001}
    {sg13g2_inv_1 fall_transition 0.0485 0.00163}
}
dict set config report ci_workers       2
# Supplies of the extraction tables; the build files hold the whole ladder.
dict set config report extract_supplies {0.10 0.30}
# Supplies of the weights of the network reading, besides the lowest with gain.
dict set config report weight_supplies {0.15 0.30}

# ---- design check ------------------------------------------------------------
dict set config design verilog       designs/adder4.v
dict set config design top           adder4
dict set config design input_slew_ns 0.107
dict set config design load_pf       0.0115
