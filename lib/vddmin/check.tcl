# =============================================================================
# check.tcl
# Chain-calibrated intercept and the V_DDmin gate against Monte Carlo medians
# =============================================================================

namespace eval ::gf::check {}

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

# The gate of every chain kind, per method against the median at every
# length: the closed form (or, for a mixed kind, eq. (42) solved exactly),
# the exact eq. (29), the model chains' median, the stage answer and the
# calibrated closed form, scored at the check lengths only for a single-cell
# kind, since the training lengths fixed it. A kind carries the first of the
# closed form, the model and the calibrated form that passes at every length
# scored; the model passes only when its chains and its stage answer both
# do, because the design point rests on the stage answer.
proc ::gf::check::run {build kind_names} {
    set ut [::gf::fit::thermal_voltage [::gf::config::get temperature]]
    set yield [::gf::config::get vddmin yield]
    set reading [::gf::config::get vddmin reading]
    set bound [::gf::config::get vddmin gate_pct]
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

    # per-cell shifts from the training rows of the single-cell kinds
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
        dict set shifts $cell [calibrate [dict get $models $cell states $key] $medians $yield $ut]
    }

    set result [dict create bound $bound reading $reading shifts $shifts kinds {}]
    foreach kind $kinds {
        set name [dict get $kind name]
        set lengths [lsort -integer [dict keys [dict get $summary $name]]]
        foreach method {device exact model stage calibrated} {
            set $method [dict create]
        }
        foreach length $lengths {
            set median [dict get $summary $name $length median]
            if {[dict get $kind order] eq "single"} {
                set cell [lindex [dict get $kind cells] 0]
                set key $cell/[lindex [dict get $kind arcs] 0]
                set state [dict get $prediction readings $reading chains $cell $length states $key]
                set value [dict get $state closed value]
                set exact_value [dict get $state exact value]
                set stages [shifted [dict get $models $cell states $key] [dict get $shifts $cell]]
                dict set calibrated $length [::gf::predict::closed $stages $length $yield $ut]
                dict set calibrated $length scored [expr {$length ni $training}]
            } else {
                set value [dict get $prediction readings $reading mixes $name $length exact value]
                set exact_value $value
                set groups {}
                foreach cell [dict get $kind cells] count [::gf::predict::mixed_counts [dict get $kind order] $length] {
                    if {$count < 1} continue
                    set key $cell/[lindex [dict get $kind arcs] [lsearch -exact [dict get $kind cells] $cell]]
                    set shift [expr {[dict exists $shifts $cell] ? [dict get $shifts $cell] : 0.0}]
                    lappend groups [list [list [shifted [dict get $models $cell states $key] $shift]] $count]
                }
                dict set calibrated $length [::gf::predict::exact $groups $yield $ut]
                dict set calibrated $length scored 1
            }
            foreach {method figure} [list device $value exact $exact_value \
                    model [model_value $modelled summary $name $length median] \
                    stage [model_value $modelled answers $name $length value]] {
                dict set $method $length [dict create value $figure \
                    error [expr {$figure eq "" ? "" : [error_pct $figure $median]}]]
            }
            set calibrated_value [dict get $calibrated $length value]
            dict set calibrated $length error \
                [expr {$calibrated_value eq "" ? "" : [error_pct $calibrated_value $median]}]
        }
        set entry [dict create order [dict get $kind order] device $device exact $exact model $model \
            stage $stage calibrated $calibrated]
        foreach method {device exact model stage} {
            dict set entry ${method}_pass [passes [dict map {length item} [set $method] {dict get $item error}] $bound]
            dict set entry worst_$method [worst [set $method]]
        }
        set scored [dict filter $calibrated script {length item} {dict get $item scored}]
        dict set entry calibrated_pass [passes [dict map {length item} $scored {dict get $item error}] $bound]
        dict set entry worst_calibrated [worst $scored]
        dict set entry carried [carried $entry]
        dict set result kinds $name $entry
    }
    dict set result near_threshold [carried_rule $result $kinds $prediction $modelled $models $ut]
    return $result
}

# A figure of the model file, "" where a kind or length is missing from it.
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

# The method a kind carries: the closed form, the model (chains and stage
# answer both) or the calibrated form, the first that passes; "" if none.
proc ::gf::check::carried {entry} {
    if {[dict get $entry device_pass]} {
        return "closed form"
    }
    if {[dict get $entry model_pass] && [dict get $entry stage_pass]} {
        return model
    }
    if {[dict get $entry calibrated_pass]} {
        return calibrated
    }
    return ""
}

# ---- near-threshold supply of the carried predictions ------------------------

# The design-point V_DDmin of each cell whose single-cell kind carries a
# method, by that method over every arc state of the cell: the larger of the
# closed form and the exact value, the stage answer, or the closed form with
# the cell's calibrated shift. Cells of no carried kind are listed as left
# out. The supply is the near-threshold rule applied to the largest.
proc ::gf::check::carried_rule {result kinds prediction model models ut} {
    set settings [::gf::config::get vddmin]
    set gates [dict get $settings design_gates]
    set yield [dict get $settings design_yield]
    set reading [dict get $result reading]
    set cells [dict create]
    foreach kind $kinds {
        if {[dict get $kind order] ne "single"} continue
        set cell [lindex [dict get $kind cells] 0]
        set method [dict get $result kinds [dict get $kind name] carried]
        if {$method eq ""} continue
        set largest ""
        set where ""
        switch -- $method {
            "closed form" {
                dict for {key state} [dict get $prediction readings $reading design $cell states] {
                    foreach part {closed exact} {
                        set value [design_value [dict get $state $part] "$part value of $key"]
                        if {$largest eq "" || $value > $largest} {
                            set largest $value
                            set where $key
                        }
                    }
                }
            }
            model {
                if {![dict exists $model design $cell]} {
                    ::gf::fail "the model file has no design-point answer of $cell"
                }
                set largest [design_value [dict get $model design $cell] "stage answer of $cell"]
                set where [dict get $model design $cell worst]
            }
            calibrated {
                dict for {key stages} [dict get $models $cell states] {
                    set closed [::gf::predict::closed [shifted $stages [dict get $result shifts $cell]] $gates $yield $ut]
                    set value [design_value $closed "calibrated closed form of $key"]
                    if {$largest eq "" || $value > $largest} {
                        set largest $value
                        set where $key
                    }
                }
            }
        }
        dict set cells $cell [dict create method $method value $largest state $where]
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

# The value of an answer whose status must be ok.
proc ::gf::check::design_value {answer label} {
    if {[dict get $answer status] ne "ok" || [dict get $answer value] eq ""} {
        ::gf::fail "the near-threshold rule needs the $label at the design point, which is [dict get $answer status]"
    }
    return [dict get $answer value]
}

# ---- pending rows ------------------------------------------------------------

# Row names of the methods that miss, by kind: vddmin-device (the closed
# form, or eq. (42) for a mixed kind), vddmin-exact (single-cell kinds),
# vddmin-model, vddmin-stage and, for a kind that carries nothing,
# vddmin-miss.
proc ::gf::check::miss_rows {result} {
    set rows {}
    dict for {name kind} [dict get $result kinds] {
        set mixed [expr {[dict get $kind order] ne "single"}]
        foreach method {device exact model stage} {
            if {$method eq "exact" && $mixed} continue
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
# it lists for a method that now passes.
proc ::gf::check::unlisted {result keys} {
    set rows [miss_rows $result]
    set missing [lmap row $rows {expr {$row in $keys ? [continue] : $row}}]
    set stale {}
    foreach key $keys {
        if {![regexp {^gist-floor:vddmin-(device|exact|model|stage|miss):(.+)$} $key -> method name]} continue
        if {[dict exists $result kinds $name] && $key ni $rows} {
            lappend stale $key
        }
    }
    return [list $missing $stale]
}
