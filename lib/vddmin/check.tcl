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

# The gate of every chain kind: device-only prediction (closed form of the
# kind's arc state, or eq. (42) solved exactly for a mixed kind) and the
# calibrated one, each against the median at every length; the calibrated
# form of a single-cell kind is scored at the check lengths only, since the
# training lengths fixed it. A kind carries the first predictor that passes
# at every scored length.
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
        set device [dict create]
        set calibrated [dict create]
        foreach length $lengths {
            set median [dict get $summary $name $length median]
            if {[dict get $kind order] eq "single"} {
                set cell [lindex [dict get $kind cells] 0]
                set key $cell/[lindex [dict get $kind arcs] 0]
                set value [dict get $prediction readings $reading chains $cell $length states $key closed value]
                set stages [shifted [dict get $models $cell states $key] [dict get $shifts $cell]]
                dict set calibrated $length [::gf::predict::closed $stages $length $yield $ut]
                dict set calibrated $length scored [expr {$length ni $training}]
            } else {
                set value [dict get $prediction readings $reading mixes $name $length exact value]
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
            dict set device $length [dict create value $value \
                error [expr {$value eq "" ? "" : [error_pct $value $median]}]]
            if {[dict exists $calibrated $length]} {
                set calibrated_value [dict get $calibrated $length value]
                dict set calibrated $length error \
                    [expr {$calibrated_value eq "" ? "" : [error_pct $calibrated_value $median]}]
            }
        }
        set device_pass [passes [dict map {length entry} $device {dict get $entry error}] $bound]
        set scored [dict filter $calibrated script {length entry} {dict get $entry scored}]
        set calibrated_pass [passes [dict map {length entry} $scored {dict get $entry error}] $bound]
        set carried [expr {$device_pass ? "closed form" : ($calibrated_pass ? "calibrated" : "")}]
        set worst 0.0
        dict for {length entry} $device {
            if {[dict get $entry error] ne "" && abs([dict get $entry error]) > abs($worst)} {
                set worst [dict get $entry error]
            }
        }
        dict set result kinds $name [dict create device $device calibrated $calibrated \
            device_pass $device_pass calibrated_pass $calibrated_pass carried $carried worst_device $worst]
    }
    return $result
}

# Kinds that no predictor brings within the bound and that the pending list
# does not name as gist-floor:vddmin-miss:KIND.
proc ::gf::check::unlisted {result keys} {
    set missing {}
    dict for {name kind} [dict get $result kinds] {
        if {[dict get $kind carried] eq "" && "gist-floor:vddmin-miss:$name" ni $keys} {
            lappend missing $name
        }
    }
    return $missing
}
