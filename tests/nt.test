# =============================================================================
# nt.test
# Near-threshold supply, current grids, stage transient, fits and choice
# =============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

set work [scratch nt]
set build [file join $root build]
set levels [::gf::anchor::thresholds]
set settings [::gf::config::get nt]

# A grid over 0 to 0.4 V in and -0.24 to 0.64 V out, 4 x 8 intervals, with
# each network's current from a command of input and output.
proc synthetic_grid {n_command p_command} {
    set axes [dict create in_start 0.0 in_step 0.1 in_count 5 out_start -0.24 out_step 0.11 out_count 9]
    foreach network {n p} command [list $n_command $p_command] {
        set rows {}
        for {set row 0} {$row < 9} {incr row} {
            set values {}
            for {set column 0} {$column < 5} {incr column} {
                lappend values [{*}$command [expr {0.1 * $column}] [expr {-0.24 + 0.11 * $row}]]
            }
            lappend rows $values
        }
        dict set axes $network $rows
    }
    return $axes
}

proc bilinear_current {input output} {
    expr {1.0 + 2.0 * $input + 3.0 * $output + 4.0 * $input * $output}
}
proc zero_current {input output} {
    return 0.0
}
proc constant_current {input output} {
    return 1e-9
}

# ---- grid look-up ------------------------------------------------------------

test grid-lookup-off {off the grid in both axes and in the last interval, a bilinear current is found exactly} -body {
    set grid [synthetic_grid bilinear_current zero_current]
    set results {}
    foreach {input output} {0.05 -0.20 0.37 0.60 0.13 0.55 0.399 0.639} {
        lappend results [expr {abs([::gf::nt::current $grid n $input $output] - [bilinear_current $input $output]) < 1e-12}]
    }
    set results
} -result {1 1 1 1}

test grid-lookup-corners {the four corners of the grid differ and are found} -body {
    set grid [synthetic_grid bilinear_current zero_current]
    lmap {input output} {0.0 -0.24 0.4 -0.24 0.0 0.64 0.4 0.64} {format %.4f [::gf::nt::current $grid n $input $output]}
} -result {0.2800 0.6960 2.9200 4.7440}

test grid-lookup-outside {a point just outside the grid in either axis fails} -body {
    set grid [synthetic_grid bilinear_current zero_current]
    list [string match "*outside the grid*" [error_of {::gf::nt::current $grid n 0.401 0.1}]] \
        [string match "*outside the grid*" [error_of {::gf::nt::current $grid n 0.1 -0.241}]]
} -result {1 1}

test grid-read-garbled {a grid whose count or one current is missing fails} -body {
    set axes [dict create in_start 0.0 in_step 0.2 in_count 2 out_start 0.0 out_step 0.2 out_count 2]
    set measures [dict create count 4]
    foreach k {0 1 2 3} {
        dict set measures gn_$k 1.0
        dict set measures gp_$k 2.0
    }
    set short [dict remove $measures gp_3]
    set miscounted [dict replace $measures count 5]
    list [dict get [::gf::nt::grid_read $measures $axes ok] p] \
        [error_of {::gf::nt::grid_read $short $axes short}] [error_of {::gf::nt::grid_read $miscounted $axes miscounted}]
} -result {{{2.0 2.0} {2.0 2.0}} {short: no current gp_3} {miscounted: the grid holds no count of 2 x 2 points}}

# ---- stage transient ---------------------------------------------------------

test transient-constant {a constant current of 1 nA into 10 fF from 0 V crosses 0.1, 0.2 and 0.3 V at 1, 2 and 3 us} -body {
    set grid [synthetic_grid zero_current constant_current]
    set run [::gf::nt::transient $grid {1e-12 1e-12 0.0 0.4} {10e-15 0.0 0.0} 0.4 {0.1 0.2 0.3} 1.0 0.0]
    lmap time [dict get $run crossings] {format %.6f [expr {$time * 1e9}]}
} -result {1000.000000 2000.000000 3000.000000}

test transient-coupling {with no current, a 0.4 V ramp over 1 ns from 1 ns through C_m = 2 fF into 8 fF moves the output 0.1 V/ns from 0.1 V} -body {
    set grid [synthetic_grid zero_current zero_current]
    set run [::gf::nt::transient $grid {1e-9 1e-9 0.0 0.4} {6e-15 0.0 2e-15} 0.4 {0.12 0.15 0.17} 1.0 0.1]
    lmap time [dict get $run crossings] {format %.6f [expr {$time * 1e9}]}
} -result {1.200000 1.500000 1.700000}

# inv_1's grid at the near-threshold supply from the build's cache.
set results [::gf::data::read [file join $build nt results.tcl]]
set supply [dict get $results rule supply]
set description [::gf::kit::describe sg13g2_inv_1]
set function [::gf::data::read [file join $build function sg13g2_inv_1.tcl]]
set arc [lindex [dict get $function arcs] 0]
set entry [lindex [dict get [::gf::data::read [file join $build extract sg13g2_inv_1.tcl]] arcs sg13g2_inv_1/A/none chain] 0]

proc inverter_grid {settings} {
    set saved $::gf::spice::settings
    ::gf::spice::configure -runs [file join $::build runs] -cache [file join $::build cache]
    try {
        set outcome [lindex [::gf::spice::run [list [::gf::nt::grid_job $::description $::arc $::entry $::supply $settings]]] 0]
    } finally {
        set ::gf::spice::settings $saved
    }
    ::gf::nt::grid_read [dict get $outcome measures] [::gf::nt::grid_axes $::supply $settings] "inv_1 grid"
}
set grid [inverter_grid $settings]

test transient-step-halving {inv_1 at V_NT: halving both step limits moves delay and transition by less than 0.01 %} -body {
    set results_list {}
    foreach {slew load} {2.39 0.001 40.9 0.0115 598.0 0.3} {
        set coarse [::gf::nt::point $grid negative_unate fall $slew $load 0.0007 0.001 $supply $levels 1.0]
        set fine [::gf::nt::point $grid negative_unate fall $slew $load 0.0007 0.001 $supply $levels 2.0]
        foreach kind {delay transition} {
            lappend results_list [expr {[relative [dict get $coarse $kind] [dict get $fine $kind]] < 1e-4}]
        }
    }
    lsort -unique $results_list
} -result 1

test grid-step-halving {inv_1 at V_NT: grids of half the step move no E-model delay or transition by more than 0.2 %} -body {
    set finer $settings
    dict set finer grid_in_steps [expr {2 * [dict get $settings grid_in_steps]}]
    dict set finer grid_out_steps [expr {2 * [dict get $settings grid_out_steps]}]
    set fine_grid [inverter_grid $finer]
    set worst 0.0
    foreach edge {rise fall} {
        foreach {slew load} {2.39 0.001 40.9 0.0115 598.0 0.3} {
            set coarse [::gf::nt::point $grid negative_unate $edge $slew $load 0.0007 0.001 $supply $levels]
            set fine [::gf::nt::point $fine_grid negative_unate $edge $slew $load 0.0007 0.001 $supply $levels]
            foreach kind {delay transition} {
                set worst [expr {max($worst, 100.0 * [relative [dict get $coarse $kind] [dict get $fine $kind]])}]
            }
        }
    }
    puts [format "grid step: halving it moves the E model by at most %.3f %%" $worst]
    expr {$worst <= 0.2}
} -result 1

# ---- worker pool -------------------------------------------------------------

test pool-order {points predicted in the pool, over more chunks than workers, equal the same predictions made here, in order} -body {
    set inputs [dict create key sg13g2_inv_1/A/none arc $arc grid $grid chain [list {}] \
        capacitances [dict create E0 [dict create fall {0.0007 0.001} rise {0.0007 0.001}]]]
    set cases [dict create sg13g2_inv_1/A/none [dict create inputs $inputs]]
    set requests {}
    foreach {slew load} {2.39 0.001 40.9 0.0115 598.0 0.3 7.2 0.003 16.5 0.03 65.7 0.007 198.0 0.096 344.0 0.0018} {
        lappend requests [list sg13g2_inv_1/A/none E0 fall $slew $load]
    }
    set saved $::gf::spice::settings
    ::gf::spice::configure -jobs 3
    try {
        set pooled [::gf::nt::predict_many $cases $requests $supply $levels [file join $work pool]]
    } finally {
        set ::gf::spice::settings $saved
    }
    set here [lmap request $requests {::gf::nt::predict $inputs {*}[lrange $request 1 end] $supply $levels}]
    expr {$pooled eq $here}
} -result 1

test pool-failure {a work item that fails fails the batch with its message} -body {
    string match "*unknown E-model work item nokit*" [error_of {::gf::nt::pool_run [list {type nokit}] [file join $work failing]}]
} -result 1

# ---- capacitance fit ---------------------------------------------------------

test fit-recovers {C_out 0.7 fF and C_m 1.0 fF are recovered within 1 % from runs the integrator made, in both orders} -body {
    set runs {}
    foreach {slew load} {2.39 0.001 598.0 0.001} {
        lappend runs [list $slew $load [dict get [::gf::nt::point $grid negative_unate fall $slew $load 0.0007 0.001 $supply $levels] delay]]
    }
    set results_list {}
    foreach order [list $runs [lreverse $runs]] {
        lassign [::gf::nt::fit_capacitances $grid negative_unate fall $order $supply $levels] c_out c_m
        lappend results_list [expr {[relative $c_out 0.0007] < 0.01}] [expr {[relative $c_m 0.001] < 0.01}]
    }
    set results_list
} -result {1 1 1 1}

test fit-negative {delays shorter than the stage with no capacitance gives make a negative capacitance, an error} -body {
    set runs {}
    foreach {slew load} {2.39 0.001 598.0 0.001} {
        lappend runs [list $slew $load [expr {0.3 * [dict get [::gf::nt::point $grid negative_unate fall $slew $load 0.0 0.0 $supply $levels] delay]}]]
    }
    string match "*negative capacitance*" [error_of {::gf::nt::fit_capacitances $grid negative_unate fall $runs $supply $levels}]
} -result 1

# ---- method choice -----------------------------------------------------------

proc case_errors {} {
    set result [dict create]
    foreach line [split [::gf::read_text [file join $::root tests cases select_inv_rise_035.tcl]] \n] {
        set line [string trim $line]
        if {$line eq "" || [string match "#*" $line]} continue
        dict set result [lindex $line 0] [lindex $line 1]
    }
    return $result
}

test choose-r21 {inv_1 rise at 0.35 V: E0 misses at E2's fitting run, so E2 is written} -body {
    ::gf::nt::choose {A B E0 E2} [case_errors] 5.0 0.002
} -result E2

test choose-limits {4.9 % passes and 5.1 % fails above the floor; 1.9 ps passes and 2.1 ps fails at 10 %} -body {
    list [::gf::nt::choose {A B} {A {{4.9 0.1}} B {{6.0 0.01}}} 5.0 0.002] \
        [::gf::nt::choose {A B} {A {{5.1 0.1}} B {{6.0 0.01}}} 5.0 0.002] \
        [::gf::nt::choose {A B} {A {{10.0 0.0019}} B {{6.0 0.01}}} 5.0 0.002] \
        [::gf::nt::choose {A B} {A {{10.0 0.0021}} B {{6.0 0.01}}} 5.0 0.002] \
        [::gf::nt::choose {A B} {A {{-5.1 -0.1}} B {{-6.0 -0.01}}} 5.0 0.002]
} -result {A {} A {} {}}

test choose-least-orders {of two methods within the bound the one of least worst error is written, in both orders} -body {
    list [::gf::nt::choose {E0 E2} {E0 {{4.9 0.1} {1.0 0.01}} E2 {{0.8 0.05} {-0.5 -0.01}}} 5.0 0.002] \
        [::gf::nt::choose {E2 E0} {E0 {{4.9 0.1} {1.0 0.01}} E2 {{0.8 0.05} {-0.5 -0.01}}} 5.0 0.002] \
        [::gf::nt::choose {E0 E2} {E0 {{0.8 0.05}} E2 {{-4.9 -0.1}}} 5.0 0.002] \
        [::gf::nt::choose {E2 E0} {E0 {{0.8 0.05}} E2 {{-4.9 -0.1}}} 5.0 0.002]
} -result {E2 E2 E0 E0}

test choose-bound-limits {a method at 4.9 % is written and one at 5.1 % is not, though the latter comes first} -body {
    list [::gf::nt::choose {M0 E2} {M0 {{5.1 0.1}} E2 {{4.9 0.1}}} 5.0 0.002] \
        [::gf::nt::choose {M0 E2} {M0 {{4.9 0.1}} E2 {{5.1 0.1}}} 5.0 0.002]
} -result {E2 M0}

test choose-tie {within 0.1 % of the least worst error the cheaper method is written, past it the better one} -body {
    list [::gf::nt::choose {E0 M2} {E0 {{1.09 0.1}} M2 {{1.0 0.1}}} 5.0 0.002] \
        [::gf::nt::choose {E0 M2} {E0 {{1.11 0.1}} M2 {{1.0 0.1}}} 5.0 0.002] \
        [::gf::nt::choose {E0 M2} {E0 {{10.0 0.0009}} M2 {{2.0 0.1}}} 5.0 0.002]
} -result {E0 M2 M2}

test choose-missing {a method without a scored run fails, and one with no run never passes} -body {
    list [error_of {::gf::nt::choose {A E2} {A {{9.0 1.0}}} 5.0 0.002}] [::gf::nt::within {} 5.0 0.002]
} -result {{method E2 has no scored run} 0}

test worst-orders {the worst error is the one furthest past its allowance, in both orders} -body {
    list [::gf::nt::worst {{4.0 0.5} {-4.5 -0.001}} 5.0 0.002] [::gf::nt::worst {{-4.5 -0.001} {4.0 0.5}} 5.0 0.002]
} -result {{4.0 0.5} {4.0 0.5}}

# ---- slew axis and supply ----------------------------------------------------

test grid-batches {jobs run in batches of one per worker, every job once in order, and no worker fails} -body {
    list [::gf::nt::grid_batches 5 2] [::gf::nt::grid_batches 3 8] [::gf::nt::grid_batches 0 2] \
        [string match "*below one*" [error_of {::gf::nt::grid_batches 3 0}]]
} -result {{{0 1} {2 3} 4} {{0 1 2}} {} 1}

test significant-up {a top is rounded up to three digits, a value just past a step to the next one, a value on it kept} -body {
    list [::gf::nt::significant_up 1081.86 3] [::gf::nt::significant_up 1080.0001 3] [::gf::nt::significant_up 1080.0 3] \
        [::gf::nt::significant_up 999.95 3] [string match "*not positive*" [error_of {::gf::nt::significant_up 0.0 3}]]
} -result {1090.0 1090.0 1080.0 1000.0 1}

test slew-cover {a transition at max_capacitance just past the top of index_1 fails, one just inside passes} -body {
    list [error_of {::gf::nt::check_cover {1.0 10.0 100.0} {50.0 99.99}}] \
        [string match "*past the slew axis's top*" [error_of {::gf::nt::check_cover {1.0 10.0 100.0} {50.0 100.01}}]]
} -result {{no error} 1}

# A prediction and a model file of two states whose largest figures are a
# (closed form of the first in the fit reading), b (model of the second) and
# c (exact value of the second in the curve reading), in mV.
proc rule_files {a b {c 70.0}} {
    set fit [dict create \
        c1 [dict create states [dict create c1/A/none [dict create closed [dict create status ok value [expr {$a * 1e-3}]] \
            exact [dict create status ok value [expr {($a - 5) * 1e-3}]]]]] \
        c2 [dict create states [dict create c2/A/none [dict create closed [dict create status ok value 0.05] \
            exact [dict create status ok value 0.06]]]]]
    set curve [dict create \
        c1 [dict create states [dict create c1/A/none [dict create closed [dict create status ok value 0.03] \
            exact [dict create status ok value 0.031]]]] \
        c2 [dict create states [dict create c2/A/none [dict create closed [dict create status ok value 0.05] \
            exact [dict create status ok value [expr {$c * 1e-3}]]]]]]
    set prediction [dict create predictions [dict create fit [dict create network [dict create design $fit]] \
        curve [dict create network [dict create design $curve]]]]
    set model [dict create design_network [dict create \
        c1 [dict create states [dict create c1/A/none [dict create status ok value 0.04]]] \
        c2 [dict create states [dict create c2/A/none [dict create status ok value [expr {$b * 1e-3}]]]]]]
    list $prediction $model
}

test supply-rule-orders {the rule takes the largest over states and methods, in both orders} -body {
    set vddmin [::gf::config::get vddmin]
    set one [::gf::nt::supply {*}[rule_files 180.0 120.0] $vddmin 0.50]
    set two [::gf::nt::supply {*}[rule_files 120.0 180.0] $vddmin 0.50]
    set three [::gf::nt::supply {*}[rule_files 120.0 100.0 180.0] $vddmin 0.50]
    list [dict get $one supply] [dict get $one state] [dict get $one method] \
        [dict get $two supply] [dict get $two state] [dict get $two method] \
        [dict get $three state] [dict get $three method]
} -result {0.40 c1/A/none closed 0.40 c2/A/none model c2/A/none curve_exact}

test supply-rule-label {every figure of the rule has its words, and an unknown one fails} -body {
    list [::gf::nt::rule_label curve_exact] [::gf::nt::rule_label model] [error_of {::gf::nt::rule_label nokit}]
} -result {{curve reading's exact value} {stage answer} {unknown figure 'nokit' of the near-threshold rule}}

test supply-rule-missing {a state without a model answer or a curve reading, or an answer out of range, fails} -body {
    lassign [rule_files 180.0 120.0] prediction model
    set vddmin [::gf::config::get vddmin]
    set without [dict create design_network [dict create c1 [dict get $model design_network c1]]]
    dict set model design_network c2 states c2/A/none [dict create status "above the fitted supplies" value {}]
    set curveless $prediction
    dict unset curveless predictions curve network design c2
    list [error_of {::gf::nt::supply $prediction $without $vddmin 0.50}] \
        [error_of {::gf::nt::supply $prediction $model $vddmin 0.50}] \
        [error_of {::gf::nt::supply $curveless [lindex [rule_files 180.0 120.0] 1] $vddmin 0.50}]
} -result {{the model file has no design-point answer of c2 in the network reading} {the near-threshold rule needs the model V_DDmin of c2/A/none at the design point, which is above the fitted supplies} {the predictions hold no curve reading of c2/A/none at the design point}}

# ---- written library ---------------------------------------------------------

test config-fresh {signoff/near_threshold.toml equals the one the nt stage generated} -body {
    expr {[::gf::read_text [file join $root signoff near_threshold.toml]] eq [::gf::read_text [file join $build nt near_threshold.toml]]}
} -result 1

test liberty-second-simulation {inv_1 fall at the largest input slew and 1 fF: a direct run at V_NT against the written table, within 5 % or 2 ps} -body {
    set library [::gf::liberty::read_timing [file join $build lib near_threshold [dict get $results library].lib]]
    set timing [lindex [dict get $library sg13g2_inv_1] 0]
    set table [dict get $timing tables cell_fall]
    set transition_table [dict get $timing tables fall_transition]
    set slew [lindex [dict get $table index_1] end]
    set load [lindex [dict get $table index_2] 0]
    set k [dict get $results sg13g2_inv_1 scores sg13g2_inv_1/A/none fall k]
    set saved $::gf::spice::settings
    ::gf::spice::configure -runs [file join $build runs] -cache [file join $build cache]
    try {
        set job [::gf::anchor::job $description $arc fall $slew [list $load] $levels {} 1 $supply [expr {2.0 * $k}]]
        set outcome [lindex [::gf::spice::run [list $job]] 0]
    } finally {
        set ::gf::spice::settings $saved
    }
    set direct [::gf::anchor::point [dict get $outcome measures] 0 $arc fall $levels "direct run" $supply]
    set results_list {}
    foreach name {delay transition} values [list $table $transition_table] {
        set written [::gf::table::lookup [dict get $values index_1] [dict get $values index_2] [dict get $values values] $slew $load]
        set measured [dict get $direct $name]
        puts [format "written %s %.4f ns against a direct run's %.4f ns, %+.2f %%" $name $written $measured \
            [expr {100.0 * ($written / $measured - 1.0)}]]
        lappend results_list [::gf::nt::within [list [::gf::nt::error_of $written $measured]] 5.0 0.002]
    }
    set results_list
} -result {1 1}

test buf8-inner-net-nt {buf_8 rise at V_NT off the grid: the direct stage delays through net1 add up to the written cell_rise within 5 % or 2 ps, and the written method's net1 at the output's 50 % crossing lies within 5 mV of the direct run's} -body {
    set cell sg13g2_buf_8
    set key $cell/A/none
    set library [::gf::liberty::read_timing [file join $build lib near_threshold [dict get $results library].lib]]
    set values [dict get [lindex [dict get $library $cell] 0] tables cell_rise]
    set slew [::gf::nt::significant [::gf::nt::axis_value [dict get $values index_1] 0.4] 4]
    set load [::gf::nt::significant [::gf::nt::axis_value [dict get $values index_2] 0.6] 4]
    set written [::gf::table::lookup [dict get $values index_1] [dict get $values index_2] [dict get $values values] $slew $load]
    set ramp [::gf::anchor::ramp_ns $slew rise $levels]
    set half [expr {0.5 * $supply}]
    set deck [::gf::spice::fill [::gf::read_text [file join $root tests cases buf8_internal.sp.tpl]] [dict create \
        SLEW_NS $slew LOAD_PF $load SECTION [::gf::config::get model_section] TEMP [::gf::config::get temperature] \
        VDD $supply T_START 1n T_END [format %.6gn [expr {1.0 + $ramp}]] LOAD_F [format %.6gp $load] \
        STEP [format %.6gn [expr {$written / 2000.0}]] STOP [format %.6gn [expr {1.0 + $ramp + 20.0 * $written}]] \
        HALF $half] buf8_internal.sp.tpl]
    set deck [string map [list "meas tran t_out" "meas tran v_inner find v(xdut.net1) when v(x)=$half rise=1\nmeas tran t_out"] $deck]
    set saved $::gf::spice::settings
    ::gf::spice::configure -runs [file join $build runs] -cache [file join $build cache]
    try {
        set outcome [lindex [::gf::spice::run [list [dict create name buf8-inner-net-nt deck $deck \
            expect {t_in t_inner t_out v_inner}]]] 0]
    } finally {
        set ::gf::spice::settings $saved
    }
    set measures [dict get $outcome measures]
    set first [expr {([dict get $measures t_inner] - [dict get $measures t_in]) * 1e9}]
    set second [expr {([dict get $measures t_out] - [dict get $measures t_inner]) * 1e9}]
    set inputs [dict get $results cases $key inputs]
    set method [dict get $inputs chosen rise]
    if {$method in {M0 M2}} {
        set model [::gf::nt::node_model_of $inputs]
    } else {
        set model [::gf::nt::stage_model_of $inputs]
    }
    set point [::gf::nt::node_point $model positive_unate rise $slew $load [dict get $inputs capacitances $method rise] \
        $supply $levels]
    set modelled [lindex [dict get $point nodes] 1]
    puts [format "buf_8 at V_NT, %.4g ns and %.4g pF: %.4f ns to net1, %.4f ns to X, sum %.4f ns against the written %.4f ns (%s, %+.2f %%); net1 at X's 50 %% crossing %.2f mV direct, %.2f mV by %s" \
        $slew $load $first $second [expr {$first + $second}] $written $method \
        [expr {100.0 * ($written / ($first + $second) - 1.0)}] [expr {1e3 * [dict get $measures v_inner]}] \
        [expr {1e3 * $modelled}] $method]
    list [expr {$first > 0 && $second > 0}] \
        [::gf::nt::within [list [::gf::nt::error_of $written [expr {$first + $second}]]] 5.0 0.002] \
        [expr {abs($modelled - [dict get $measures v_inner]) <= 0.005}]
} -result {1 1 1}

test draw-point {inv_1 rise at 92.67 ns and 1.10 fF is a scoring run, and the written table meets the bound there} -body {
    set key sg13g2_inv_1/A/none
    set point {92.67 0.0011}
    set score [dict get $results sg13g2_inv_1 scores $key rise]
    set scored 0
    foreach row [dict get $score rows] {
        if {[lindex $row 0] eq [dict get $score chosen] && [lrange $row 1 2] eq $point} {
            incr scored
        }
    }
    set library [::gf::liberty::read_timing [file join $build lib near_threshold [dict get $results library].lib]]
    set timing [lindex [dict get $library sg13g2_inv_1] 0]
    set direct [dict get $results direct $key rise $point]
    set within {}
    foreach name {delay transition} table {cell_rise rise_transition} {
        set values [dict get $timing tables $table]
        set written [::gf::table::lookup [dict get $values index_1] [dict get $values index_2] [dict get $values values] {*}$point]
        puts [format "draw point: written %s %.4f ns against the direct run's %.4f ns, %+.2f %% (%s)" $name $written \
            [dict get $direct $name] [expr {100.0 * ($written / [dict get $direct $name] - 1.0)}] [dict get $score chosen]]
        lappend within [::gf::nt::within [list [::gf::nt::error_of $written [dict get $direct $name]]] 5.0 0.002]
    }
    list $scored {*}$within
} -result {1 1 1}

file delete -force $work
cleanupTests
