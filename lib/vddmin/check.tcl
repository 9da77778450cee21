# =============================================================================
# check.tcl
# Chain-calibrated intercept and the V_DDmin gate against Monte Carlo medians
# =============================================================================

namespace eval ::gf::check {
    # Predictions scored by the gate, with their printed labels.
    variable labels {
        fit_closed   "fit closed"
        fit_exact    "fit exact"
        fit          "fit reading"
        curve_closed "curve closed"
        curve_exact  "curve exact"
        curve        "curve reading"
        model        "model chains"
        stage        "stage answer"
        calibrated   "calibrated"
    }
}

# ---- rows of the chain study -------------------------------------------------

# Values of the rows at the given lengths, as kind -> length -> values. Rows
# at other lengths are passed over before their value is read, so that
# nothing of them enters the result; a row at a given length that is
# garbled fails.
proc ::gf::check::rows {path lengths} {
    if {![file isfile $path]} {
        ::gf::fail "missing chain study $path"
    }
    set lines [split [string trim [::gf::read_text $path]] \n]
    set header [split [lindex $lines 0] ,]
    foreach column {kind length vddmin_v} {
        if {$column ni $header} {
            ::gf::fail "$path: no column $column"
        }
    }
    set kind_column [lsearch -exact $header kind]
    set length_column [lsearch -exact $header length]
    set value_column [lsearch -exact $header vddmin_v]
    set result [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line ,]
        set length [lindex $fields $length_column]
        if {$length ni $lengths} continue
        set value [lindex $fields $value_column]
        set kind [lindex $fields $kind_column]
        if {[llength $fields] != [llength $header] || $kind eq "" || ![string is double -strict $value] || $value <= 0} {
            ::gf::fail "$path line $number: garbled row '$line'"
        }
        set values {}
        if {[dict exists $result $kind $length]} {
            set values [dict get $result $kind $length]
        }
        lappend values $value
        dict set result $kind $length $values
    }
    return $result
}

proc ::gf::check::medians {rows} {
    set result [dict create]
    dict for {kind lengths} $rows {
        dict for {length values} $lengths {
            dict set result $kind $length [::gf::stats::median $values]
        }
    }
    return $result
}

# ---- calibrated intercept ----------------------------------------------------

proc ::gf::check::shifted {stages shift} {
    lmap stage $stages {dict set stage shift $shift}
}

# The shift of a state's intercept that fits its closed form to the medians
# at the training lengths in least squares. The closed form moves with the
# shift almost one for one, so the shift is corrected by the mean residual
# until it moves by less than 0.01 mV.
proc ::gf::check::calibrate {stages medians yield ut} {
    set shift 0.0
    for {set round 0} {$round < 20} {incr round} {
        set residuals {}
        dict for {length median} $medians {
            set closed [::gf::predict::closed [shifted $stages $shift] $length $yield $ut]
            if {[dict get $closed value] eq ""} {
                ::gf::fail "the closed form at $length cells is [dict get $closed status]"
            }
            lappend residuals [expr {$median - [dict get $closed value]}]
        }
        set step [expr {[::tcl::mathop::+ {*}$residuals] / [llength $residuals]}]
        set shift [expr {$shift + $step}]
        if {abs($step) < 1e-5} {
            return $shift
        }
    }
    ::gf::fail "the calibrated intercept did not settle in 20 rounds"
}

# ---- gate --------------------------------------------------------------------

proc ::gf::check::error_pct {prediction median} {
    expr {100.0 * ($prediction / $median - 1.0)}
}

# Whether every error of a predictor lies within the bound.
proc ::gf::check::passes {errors bound} {
    if {![dict size $errors]} {
        return 0
    }
    dict for {length error} $errors {
        if {$error eq "" || abs($error) > $bound} {
            return 0
        }
    }
    return 1
}

# A reading's value: the larger of its closed form and its exact value, or
# the exact value alone where the closed form has none; "" without an exact
# value.
proc ::gf::check::reading_value {closed exact} {
    if {$exact eq ""} {
        return ""
    }
    if {$closed eq ""} {
        return $exact
    }
    return [expr {max($closed, $exact)}]
}

# The predictions of one kind at one length and yield in one reading of the
# margins: closed, exact and the reading's value. A mixed kind has eq. (42)
# solved exactly and no closed form.
proc ::gf::check::kind_prediction {prediction margins reading kind length part} {
    if {[dict get $kind order] eq "single"} {
        set cell [lindex [dict get $kind cells] 0]
        set key $cell/[lindex [dict get $kind arcs] 0]
        set chains [::gf::predict::part $prediction $margins $reading $part]
        if {![dict exists $chains $cell $length states $key]} {
            ::gf::fail "the $margins reading holds no prediction of $key at $length cells"
        }
        set state [dict get $chains $cell $length states $key]
        set closed [dict get $state closed value]
        set exact [dict get $state exact value]
    } else {
        set mixes [::gf::predict::part $prediction $margins $reading [expr {$part eq "tail" ? "tail_mixes" : "mixes"}]]
        set name [dict get $kind name]
        if {![dict exists $mixes $name $length]} {
            ::gf::fail "the $margins reading holds no prediction of the mixed kind $name at $length cells"
        }
        set closed ""
        set exact [dict get $mixes $name $length exact value]
    }
    return [dict create closed $closed exact $exact value [reading_value $closed $exact]]
}

# The gate of every chain kind against the median at every length. Each
# reading of the margins (fit and curve) is scored by its value, the larger
# of its closed form and its exact value, and its closed form and exact value
# are scored beside it; the model by its chains' median and its stage answer;
# the calibrated closed form at the check lengths of a single-cell kind,
# since the training lengths fixed it. A kind carries the first of the fit
# reading, the curve reading and the model that meets the bound at every
# length; the model meets it only when its chains and its stage answer both
# do, because its design-point value is the stage answer. The calibrated form
# is reported and never carried.
proc ::gf::check::run {build kind_names} {
    set ut [::gf::fit::thermal_voltage [::gf::config::get temperature]]
    set settings [::gf::config::get vddmin]
    set yield [dict get $settings yield]
    set tail_yield [dict get $settings tail_yield]
    set reading [dict get $settings reading]
    set bound [dict get $settings gate_pct]
    set training [::gf::config::get training_lengths]
    set checking [::gf::config::get check_lengths]
    foreach length $training {
        if {$length in $checking} {
            ::gf::fail "chain length $length is both a training and a check length"
        }
    }
    set path [file join $build mc chains.csv]
    set study [::gf::data::read [file join $build mc chains.tcl]]
    set summary [dict get $study summary kinds]
    set prediction [::gf::data::read [file join $build vddmin predict.tcl]]
    set modelled [::gf::data::read [file join $build vddmin model.tcl]]
    if {[dict get $modelled reading] ne $reading} {
        ::gf::fail "the model chains took the [dict get $modelled reading] reading, and the results carry the $reading reading"
    }

    # shifts per arc state from the training rows of the single-cell kinds,
    # so that the two kinds of xnor2_1 keep shifts of their own
    set training_medians [medians [rows $path $training]]
    set kinds [::gf::chains::kinds $kind_names]
    set models [dict create]
    foreach cell [::gf::config::get cells] {
        dict set models $cell [::gf::predict::cell_model \
            [::gf::data::read [file join $build extract $cell.tcl]] [::gf::kit::describe $cell] $reading]
    }
    set shifts [dict create]
    foreach kind $kinds {
        if {[dict get $kind order] ne "single"} continue
        set cell [lindex [dict get $kind cells] 0]
        set key $cell/[lindex [dict get $kind arcs] 0]
        set medians [dict get $training_medians [dict get $kind name]]
        dict set shifts $key [calibrate [dict get $models $cell states $key] $medians $yield $ut]
    }

    set samples [rows $path [::gf::config::get chain_lengths_full]]
    set result [dict create bound $bound reading $reading shifts $shifts tail_yield $tail_yield kinds {}]
    foreach kind $kinds {
        set name [dict get $kind name]
        set lengths [lsort -integer [dict keys [dict get $summary $name]]]
        set entry [dict create order [dict get $kind order]]
        foreach length $lengths {
            set median [dict get $summary $name $length median]
            set figures [dict create]
            foreach margins {fit curve} {
                set values [kind_prediction $prediction $margins $reading $kind $length chains]
                dict set figures ${margins}_closed [dict get $values closed]
                dict set figures ${margins}_exact [dict get $values exact]
                dict set figures $margins [dict get $values value]
            }
            dict set figures model [model_value $modelled summary $name $length median]
            dict set figures stage [model_value $modelled answers $name $length value]
            dict for {method figure} $figures {
                dict set entry $method $length [dict create value $figure \
                    error [expr {$figure eq "" ? "" : [error_pct $figure $median]}]]
            }

            # calibrated comparison
            if {[dict get $kind order] eq "single"} {
                set cell [lindex [dict get $kind cells] 0]
                set key $cell/[lindex [dict get $kind arcs] 0]
                set stages [shifted [dict get $models $cell states $key] [dict get $shifts $key]]
                set calibrated [::gf::predict::closed $stages $length $yield $ut]
                set scored [expr {$length ni $training}]
            } else {
                set groups {}
                foreach cell [dict get $kind cells] count [::gf::predict::mixed_counts [dict get $kind order] $length] {
                    if {$count < 1} continue
                    set key $cell/[lindex [dict get $kind arcs] [lsearch -exact [dict get $kind cells] $cell]]
                    set shift [expr {[dict exists $shifts $key] ? [dict get $shifts $key] : 0.0}]
                    lappend groups [list [list [shifted [dict get $models $cell states $key] $shift]] $count]
                }
                set calibrated [::gf::predict::exact $groups $yield $ut]
                set scored 1
            }
            set value [dict get $calibrated value]
            dict set entry calibrated $length [dict create value $value scored $scored \
                error [expr {$value eq "" ? "" : [error_pct $value $median]}]]
        }
        foreach method {fit_closed fit_exact fit curve_closed curve_exact curve model stage} {
            dict set entry ${method}_pass [passes [dict map {length item} [dict get $entry $method] {
                dict get $item error}] $bound]
            dict set entry worst_$method [worst [dict get $entry $method]]
        }
        set scored [dict filter [dict get $entry calibrated] script {length item} {dict get $item scored}]
        dict set entry calibrated_pass [passes [dict map {length item} $scored {dict get $item error}] $bound]
        dict set entry worst_calibrated [worst $scored]
        dict set entry carried [carried $entry]
        dict set entry tail [tail $samples $kind $lengths $prediction $modelled $reading \
            [dict get $entry carried] [::gf::config::get chains]]
        dict set result kinds $name $entry
    }
    dict set result near_threshold [carried_rule $result $kinds $prediction $modelled]
    dict set result design [design_table $result $kinds $prediction $modelled]
    return $result
}

# A figure of the model file; a kind or length missing from it fails.
proc ::gf::check::model_value {model part name length key} {
    if {![dict exists $model $part $name $length $key]} {
        ::gf::fail "the model file has no $part of $name at $length cells"
    }
    return [dict get $model $part $name $length $key]
}

# The error of largest magnitude among entries with one, "" if none has one.
proc ::gf::check::worst {entries} {
    set result ""
    dict for {length entry} $entries {
        set error [dict get $entry error]
        if {$error ne "" && ($result eq "" || abs($error) > abs($result))} {
            set result $error
        }
    }
    return $result
}

# The prediction a kind carries: the fit reading, the curve reading or the
# model (chains and stage answer both), the first that passes; "" if none.
proc ::gf::check::carried {entry} {
    if {[dict get $entry fit_pass]} {
        return fit
    }
    if {[dict get $entry curve_pass]} {
        return curve
    }
    if {[dict get $entry model_pass] && [dict get $entry stage_pass]} {
        return model
    }
    return ""
}

# ---- beyond the median -------------------------------------------------------

# Per length, the quantile of the samples (rows of the chain study) at the
# tail yield with its bootstrap band, beside both readings of the margins at
# that yield and the model chains' own quantile, and the carried
# prediction's error. Reported, not gated.
proc ::gf::check::tail {rows kind lengths prediction model reading carried settings} {
    set fraction [::gf::config::get vddmin tail_yield]
    set name [dict get $kind name]
    set result [dict create]
    foreach length $lengths {
        if {![dict exists $rows $name $length]} {
            ::gf::fail "the chain study has no samples of $name at $length cells"
        }
        set samples [dict get $rows $name $length]
        set quantile [::gf::stats::quantile $fraction $samples]
        lassign [::gf::chains::band $samples [dict get $settings resamples] [dict get $settings band_seed] \
            [list ::gf::stats::quantile $fraction]] low high
        set entry [dict create quantile $quantile low $low high $high]
        foreach margins {fit curve} {
            dict set entry $margins [dict get [kind_prediction $prediction $margins $reading $kind $length tail] value]
        }
        if {![dict exists $model values $name $length]} {
            ::gf::fail "the model file has no chains of $name at $length cells"
        }
        set chains [lmap value [dict get $model values $name $length] {
            expr {$value eq "" ? [continue] : $value}}]
        dict set entry model [expr {[llength $chains] ? [::gf::stats::quantile $fraction $chains] : ""}]
        set value [expr {$carried eq "" ? "" : [dict get $entry $carried]}]
        dict set entry carried $value
        dict set entry error [expr {$value eq "" ? "" : [error_pct $value $quantile]}]
        dict set result $length $entry
    }
    return $result
}

# ---- design point ------------------------------------------------------------

# The value of an answer whose status must be ok.
proc ::gf::check::design_value {answer label} {
    if {[dict get $answer status] ne "ok" || [dict get $answer value] eq ""} {
        ::gf::fail "the $label at the design point is [dict get $answer status]"
    }
    return [dict get $answer value]
}

# A cell's V_DDmin at the design point in one reading of the margins: the
# larger of the closed form and the exact value, over every arc state.
proc ::gf::check::design_reading {prediction margins reading cell} {
    set design [::gf::predict::part $prediction $margins $reading design]
    if {![dict exists $design $cell states]} {
        ::gf::fail "the $margins reading holds no design point of $cell"
    }
    set largest ""
    set where ""
    dict for {key state} [dict get $design $cell states] {
        foreach part {closed exact} {
            set value [design_value [dict get $state $part] "$part value of $key in the $margins reading"]
            if {$largest eq "" || $value > $largest} {
                set largest $value
                set where $key
            }
        }
    }
    return [dict create value $largest state $where]
}

# Every cell's design-point V_DDmin in both readings of the margins and by
# the stage answer, with the value of the prediction that its single-cell
# kind carries, if any.
proc ::gf::check::design_table {result kinds prediction model} {
    set reading [dict get $result reading]
    set carried [dict create]
    set names [dict create]
    foreach kind $kinds {
        if {[dict get $kind order] ne "single"} continue
        dict set carried [lindex [dict get $kind cells] 0] [dict get $result kinds [dict get $kind name] carried]
        dict set names [lindex [dict get $kind cells] 0] [dict get $kind name]
    }
    set table [dict create]
    foreach cell [::gf::config::get cells] {
        set row [dict create]
        foreach margins {fit curve} {
            dict set row $margins [design_reading $prediction $margins $reading $cell]
        }
        if {![dict exists $model design $cell]} {
            ::gf::fail "the model file has no design-point answer of $cell"
        }
        set answer [dict get $model design $cell]
        dict set row model [dict create value [expr {[dict get $answer status] eq "ok" ? [dict get $answer value] : ""}] \
            state [dict get $answer worst]]
        set method [expr {[dict exists $carried $cell] ? [dict get $carried $cell] : ""}]
        dict set row method $method
        dict set row kind [expr {[dict exists $names $cell] ? [dict get $names $cell] : ""}]
        dict set row carried [expr {$method eq "" ? "" : [dict get $row $method value]}]
        dict set table $cell $row
    }
    return $table
}

# ---- near-threshold supply of the carried predictions ------------------------

# The design-point V_DDmin of each cell whose single-cell kind carries a
# prediction, by that prediction over every arc state of the cell: the larger
# of the closed form and the exact value of its reading, or the stage answer.
# Cells of no carried kind are listed as left out. The supply is the
# near-threshold rule applied to the largest.
proc ::gf::check::carried_rule {result kinds prediction model} {
    set settings [::gf::config::get vddmin]
    set reading [dict get $result reading]
    set cells [dict create]
    foreach kind $kinds {
        if {[dict get $kind order] ne "single"} continue
        set cell [lindex [dict get $kind cells] 0]
        set method [dict get $result kinds [dict get $kind name] carried]
        if {$method eq ""} continue
        if {$method eq "model"} {
            if {![dict exists $model design $cell]} {
                ::gf::fail "the model file has no design-point answer of $cell"
            }
            set value [design_value [dict get $model design $cell] "stage answer of $cell"]
            set where [dict get $model design $cell worst]
        } else {
            set entry [design_reading $prediction $method $reading $cell]
            set value [dict get $entry value]
            set where [dict get $entry state]
        }
        dict set cells $cell [dict create method $method value $value state $where]
    }
    set left [lmap cell [::gf::config::get cells] {expr {[dict exists $cells $cell] ? [continue] : $cell}}]
    if {![dict size $cells]} {
        return [dict create cells {} left $left supply {} largest {} cell {}]
    }
    set largest ""
    set which ""
    dict for {cell entry} $cells {
        if {$largest eq "" || [dict get $entry value] > $largest} {
            set largest [dict get $entry value]
            set which $cell
        }
    }
    set supply [::gf::predict::rule_supply $largest [dict get $settings vnt_factor] [dict get $settings vnt_step] \
        [lindex [lsort -real [::gf::config::get vfit]] end]]
    return [dict create cells $cells left $left supply $supply largest $largest cell $which]
}

# ---- pending rows ------------------------------------------------------------

# Row names of the predictions that miss, by kind: vddmin-fit and
# vddmin-curve (each reading's value), vddmin-model (the model chains),
# vddmin-stage (the stage answer) and, for a kind that carries nothing,
# vddmin-miss. The calibrated comparison has no row, because it is never
# carried.
proc ::gf::check::miss_rows {result} {
    set rows {}
    dict for {name kind} [dict get $result kinds] {
        foreach method {fit curve model stage} {
            if {![dict get $kind ${method}_pass]} {
                lappend rows gist-floor:vddmin-$method:$name
            }
        }
        if {[dict get $kind carried] eq ""} {
            lappend rows gist-floor:vddmin-miss:$name
        }
    }
    return $rows
}

# Misses that signoff/pending does not list, and rows of these kinds that
# it lists for a prediction that now passes.
proc ::gf::check::unlisted {result keys} {
    set rows [miss_rows $result]
    set missing [lmap row $rows {expr {$row in $keys ? [continue] : $row}}]
    set stale {}
    foreach key $keys {
        if {![regexp {^gist-floor:vddmin-([a-z]+):(.+)$} $key -> method name]} continue
        if {[dict exists $result kinds $name] && $key ni $rows} {
            lappend stale $key
        }
    }
    return [list $missing $stale]
}

# Misses of this build that signoff/pending must list, and rows it may not
# hold any more; either fails.
proc ::gf::check::against_pending {result path} {
    set listed [lmap row [::gf::pending::read_rows $path] {lindex $row 0}]
    lassign [unlisted $result $listed] missing stale
    if {[llength $missing]} {
        ::gf::fail "V_DDmin misses that signoff/pending does not list: [join $missing {, }]"
    }
    if {[llength $stale]} {
        ::gf::fail "signoff/pending lists V_DDmin misses of predictions that now meet the bound: [join $stale {, }]"
    }
}

# ---- printing ----------------------------------------------------------------

proc ::gf::check::millivolts {value} {
    expr {$value eq "" ? "none" : [format "%.1f mV" [expr {1e3 * $value}]]}
}

proc ::gf::check::percent {value} {
    expr {$value eq "" ? "n/a" : [format "%+.1f %%" $value]}
}

# The lines that the check stage prints.
proc ::gf::check::lines {result} {
    variable labels
    set lines {}
    dict for {name kind} [dict get $result kinds] {
        set parts {}
        foreach {method label} $labels {
            if {$method in {fit_closed fit_exact curve_closed curve_exact} && [dict get $kind order] ne "single"} continue
            lappend parts [format "%s %s %s" $label [percent [dict get $kind worst_$method]] \
                [expr {[dict get $kind ${method}_pass] ? "meets" : "misses"}]]
            lappend lines [format "check: %-24s %-14s %s" $name $label [join [lmap {length entry} [dict get $kind $method] {
                format "N=%s %s (%s)" $length [millivolts [dict get $entry value]] [percent [dict get $entry error]]}] {, }]]
        }
        lappend lines [format "check: %-24s worst errors: %s; carries %s" $name [join $parts {, }] \
            [expr {[dict get $kind carried] eq "" ? "nothing (miss)" : "the [dict get $kind carried] prediction"}]]
        lappend lines [format "check: %-24s at a yield of %s: %s" $name [dict get $result tail_yield] \
            [join [lmap {length entry} [dict get $kind tail] {
                format "N=%s quantile %s, carried %s (%s)" $length [millivolts [dict get $entry quantile]] \
                    [millivolts [dict get $entry carried]] [percent [dict get $entry error]]}] {, }]]
    }
    dict for {cell row} [dict get $result design] {
        lappend lines [format "check: %-16s design point fit %s, curve %s, model %s; carried %s (%s)" $cell \
            [millivolts [dict get $row fit value]] [millivolts [dict get $row curve value]] \
            [millivolts [dict get $row model value]] [millivolts [dict get $row carried]] \
            [expr {[dict get $row method] eq "" ? "no checked kind" : [dict get $row method]}]]
    }
    set rule [dict get $result near_threshold]
    if {[dict get $rule supply] eq ""} {
        lappend lines "check: near-threshold supply not set, because no cell's kind carries a prediction"
    } else {
        lappend lines [format "check: near-threshold supply %s V, from the largest carried prediction at the design point, %.1f mV (%s, %s of %s)" \
            [dict get $rule supply] [expr {1e3 * [dict get $rule largest]}] [dict get $rule cell] \
            [dict get $rule cells [dict get $rule cell] method] [dict get $rule cells [dict get $rule cell] state]]
    }
    if {[llength [dict get $rule left]]} {
        lappend lines "check: left out of the rule, no checked kind carries them: [join [dict get $rule left] {, }]"
    }
    return $lines
}
