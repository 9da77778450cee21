# =============================================================================
# answer.tcl
# V_DDmin for a user, carried prediction first
# =============================================================================

namespace eval ::gf::answer {
    variable methods  {closed exact model}
    variable readings {fit curve}
    variable solved
    array set solved {}
}

proc ::gf::answer::millivolts {value} {
    if {$value eq ""} {
        return none
    }
    format "%.1f mV" [expr {1e3 * $value}]
}

# ---- carried choice ----------------------------------------------------------

# The prediction that the check stage found each cell's single-cell kind to
# carry, cell -> fit, curve, model or "", and why a cell has none. Only the
# choice is read from the check file; every value is computed here from the
# extraction.
proc ::gf::answer::choices {build} {
    set path [file join $build vddmin check.tcl]
    if {![file isfile $path]} {
        return [dict create cells {} reason "the build holds no check stage ($path)"]
    }
    set check [::gf::data::read $path]
    if {![dict exists $check design]} {
        ::gf::fail "$path holds no design table; run the check stage again"
    }
    set cells [dict create]
    set kinds [dict create]
    dict for {cell row} [dict get $check design] {
        dict set cells $cell [dict get $row method]
        dict set kinds $cell [dict get $row kind]
    }
    return [dict create cells $cells kinds $kinds reason "" reading [dict get $check reading]]
}

# The carried prediction of a cell, or of a block whose cells all carry the
# same one; "" and the reason otherwise.
proc ::gf::answer::carried_method {choices cells} {
    if {[dict get $choices reason] ne ""} {
        return [list "" [dict get $choices reason]]
    }
    set methods {}
    foreach cell $cells {
        if {![dict exists $choices kinds $cell] || [dict get $choices kinds $cell] eq ""} {
            return [list "" "no chain kind of $cell is checked in this build"]
        }
        if {[dict get $choices cells $cell] eq ""} {
            return [list "" "chain kind [dict get $choices kinds $cell] of $cell meets the gate with no prediction"]
        }
        lappend methods [dict get $choices cells $cell]
    }
    set methods [lsort -unique $methods]
    if {[llength $methods] > 1} {
        return [list "" "the cells carry different predictions ([join $methods {, }])"]
    }
    return [list [lindex $methods 0] ""]
}

proc ::gf::answer::label {method} {
    dict get {fit "fit reading" curve "curve reading" model "model, stage failure probability"} $method
}

# ---- one chain or block ------------------------------------------------------

# A chain or a block of the predictor, solved once for the carried line and
# the lines of its reading.
proc ::gf::answer::solve {kind models subject yield ut} {
    variable solved
    set key [list $kind $subject $yield]
    if {$kind eq "chain"} {
        lappend key [dict get $models reading] [dict get $models margins] [dict get $models cell]
    } else {
        dict for {cell model} $models {
            lappend key [dict get $model reading] [dict get $model margins] $cell
        }
    }
    if {[info exists solved($key)]} {
        return $solved($key)
    }
    if {$kind eq "chain"} {
        set solved($key) [::gf::predict::chain $models $subject $yield $ut]
    } else {
        set solved($key) [::gf::predict::mix $models $subject $yield $ut]
    }
    return $solved($key)
}

# The larger of a reading's closed form and exact value, as the gate scores
# and the results carry it.
proc ::gf::answer::reading_value {chain} {
    set exact [dict get $chain exact value]
    set worst [dict get $chain worst]
    set closed [expr {$worst eq "" ? "" : [dict get $chain states $worst closed value]}]
    return [::gf::check::reading_value $closed $exact]
}

# Lines of one chain of count copies of a cell in every reading and method
# asked for.
proc ::gf::answer::chain_lines {models cell count yield ut margins methods memory} {
    upvar 1 $memory known
    set lines {}
    foreach reading $margins {
        set chain [solve chain [dict get $models $reading $cell] $count $yield $ut]
        set worst [dict get $chain worst]
        if {"closed" in $methods} {
            if {$worst eq ""} {
                lappend lines [format "  %-22s not applicable at N = %s, Y = %s" "$reading closed form" $count $yield]
            } else {
                set closed [dict get $chain states $worst closed]
                set forms [dict get $closed forms]
                lappend lines [format "  %-22s %s (%s), eq. (%s) on side %s of %s" "$reading closed form" \
                    [millivolts [dict get $closed value]] [dict get $closed status] [dict get $forms equation] \
                    [dict get $forms side] $worst]
                lappend lines [format "  %-22s %s" "$reading eq. (37)" [millivolts [dict get $forms eq37]]]
                lappend lines [format "  %-22s %s" "$reading eq. ([dict get $forms equation])" [millivolts [dict get $forms branch]]]
            }
        }
        if {"exact" in $methods} {
            lappend lines [format "  %-22s %s (%s)" "$reading exact" [millivolts [dict get $chain exact value]] \
                [dict get $chain exact status]]
        }
        if {"exact" in $methods && [dict get $chain exact value] ne ""} {
            lappend lines {*}[parameter_lines [dict create $cell [dict get $models $reading $cell]] \
                [dict get $chain exact value] $ut $reading]
        }
    }
    if {"model" in $methods} {
        set answer [::gf::model::stage_answer [list [list [dict values [dict get $models fit $cell states]] $count]] \
            $yield $ut known]
        lappend lines [format "  %-22s %s (%s), stage failure probability over every arc state" model \
            [millivolts [dict get $answer value]] [dict get $answer status]]
    }
    return $lines
}

# Lines of a block of cell and count pairs by eq. (42).
proc ::gf::answer::block_lines {models pairs yield ut margins methods memory} {
    upvar 1 $memory known
    set lines {}
    if {"closed" in $methods} {
        lappend lines [format "  %-22s not defined for a block; eq. (42) is solved exactly" "closed form"]
    }
    foreach reading $margins {
        set exact [solve mix [dict get $models $reading] $pairs $yield $ut]
        if {"exact" in $methods} {
            lappend lines [format "  %-22s %s (%s)" "$reading exact" [millivolts [dict get $exact value]] [dict get $exact status]]
            if {[dict get $exact value] ne ""} {
                set shown [dict create]
                foreach {cell count} $pairs {
                    dict set shown $cell [dict get $models $reading $cell]
                }
                lappend lines {*}[parameter_lines $shown [dict get $exact value] $ut $reading]
            }
        }
    }
    if {"model" in $methods} {
        set groups {}
        foreach {cell count} $pairs {
            lappend groups [list [dict values [dict get $models fit $cell states]] $count]
        }
        set answer [::gf::model::stage_answer $groups $yield $ut known]
        lappend lines [format "  %-22s %s (%s), stage failure probability by eq. (42)" model \
            [millivolts [dict get $answer value]] [dict get $answer status]]
    }
    return $lines
}

proc ::gf::answer::parameter_lines {models supply ut reading} {
    set lines [list "  $reading parameters at [millivolts $supply]:"]
    dict for {cell model} $models {
        dict for {key stages} [dict get $model states] {
            foreach stage $stages {
                set values [::gf::predict::parameters $stage $supply $ut]
                set n [expr {[dict get $values n] eq "" ? "" : [format " n %.3f" [dict get $values n]]}]
                lappend lines [format "    %-28s %-14s a_f %.3f a_g %.3f b %6.1f mV c %5.1f mV sigma_pn,IL %5.2f mV sigma_pn,IH %5.2f mV%s" \
                    $key [dict get $stage label] [dict get $values a_f] [dict get $values a_g] \
                    [expr {1e3 * [dict get $values b]}] [expr {1e3 * [dict get $values c]}] \
                    [expr {1e3 * [dict get $values sigma_il]}] [expr {1e3 * [dict get $values sigma_ih]}] $n]
            }
        }
    }
    return $lines
}

# ---- command -----------------------------------------------------------------

# The answer of `gist-floor vddmin`: the carried prediction first, labelled,
# then every other prediction asked for, each labelled. Options are a dict
# of cells and gates, or mix, with yield and optionally reading, margins and
# method.
proc ::gf::answer::run {build options} {
    variable methods
    variable readings
    if {![dict exists $options yield]} {
        ::gf::fail "vddmin needs -yield Y"
    }
    set yield [dict get $options yield]
    ::gf::predict::check_yield $yield
    set ut [::gf::fit::thermal_voltage [::gf::config::get temperature]]
    set known [::gf::config::get cells]
    set spread [expr {[dict exists $options reading] ? [dict get $options reading] : [::gf::config::get vddmin reading]}]
    set asked $methods
    if {[dict exists $options method]} {
        if {[dict get $options method] ni $methods} {
            ::gf::fail "unknown method '[dict get $options method]'; methods: [join $methods {, }]"
        }
        set asked [list [dict get $options method]]
    }
    set margins $readings
    if {[dict exists $options margins]} {
        if {[dict get $options margins] ni $readings} {
            ::gf::fail "unknown reading '[dict get $options margins]' of the margins; readings: [join $readings {, }]"
        }
        set margins [list [dict get $options margins]]
    }

    if {[dict exists $options mix]} {
        if {[dict exists $options cells] || [dict exists $options gates]} {
            ::gf::fail "vddmin takes either -mix or -cells with -gates"
        }
        set pairs [dict get $options mix]
        if {![llength $pairs] || [llength $pairs] % 2} {
            ::gf::fail "a mix needs cell and count pairs, not '$pairs'"
        }
        set names [lsort -unique [dict keys $pairs]]
    } else {
        foreach key {cells gates} {
            if {![dict exists $options $key]} {
                ::gf::fail "vddmin needs -cells LIST and -gates N, or -mix {CELL N ...}"
            }
        }
        set names [dict get $options cells]
    }
    set models [dict create]
    foreach cell $names {
        if {$cell ni $known} {
            ::gf::fail "unknown cell '$cell'; known cells: [join $known {, }]"
        }
        set extraction [::gf::data::read [file join $build extract $cell.tcl]]
        set description [::gf::kit::describe $cell]
        foreach reading $readings {
            dict set models $reading $cell [::gf::predict::cell_model $extraction $description $spread $reading]
        }
    }

    set choices [choices $build]
    array set memory {}
    set output {}
    if {[dict exists $options mix]} {
        lappend output "vddmin: block of [join $pairs { }] at yield $yield, $spread reading of the spread"
        set groups {}
        foreach {cell count} $pairs {
            lappend groups [list $cell $count]
        }
        lassign [carried_method $choices $names] method reason
        lappend output [carried_line $method $reason [carried_value $models $method $groups $yield $ut memory]]
        lappend output {*}[block_lines $models $pairs $yield $ut $margins $asked memory]
    } else {
        set gates [dict get $options gates]
        foreach cell $names {
            lappend output "vddmin: chain of $gates $cell at yield $yield, $spread reading of the spread"
            lassign [carried_method $choices [list $cell]] method reason
            lappend output [carried_line $method $reason \
                [carried_value $models $method [list [list $cell $gates]] $yield $ut memory]]
            lappend output {*}[chain_lines $models $cell $gates $yield $ut $margins $asked memory]
        }
    }
    return [join $output \n]
}

# The carried prediction of cell and count pairs: a reading's value (for
# one cell the larger of its closed form and exact value, for a block eq.
# (42) solved exactly), or the stage answer.
proc ::gf::answer::carried_value {models method pairs yield ut memory} {
    upvar 1 $memory known
    if {$method eq ""} {
        return ""
    }
    if {$method eq "model"} {
        set groups [lmap pair $pairs {
            list [dict values [dict get $models fit [lindex $pair 0] states]] [lindex $pair 1]
        }]
        return [dict get [::gf::model::stage_answer $groups $yield $ut known] value]
    }
    if {[llength $pairs] == 1} {
        lassign [lindex $pairs 0] cell count
        return [reading_value [solve chain [dict get $models $method $cell] $count $yield $ut]]
    }
    return [dict get [solve mix [dict get $models $method] [concat {*}$pairs] $yield $ut] value]
}

proc ::gf::answer::carried_line {method reason value} {
    if {$method eq ""} {
        return [format "  %-22s none: %s" carried $reason]
    }
    return [format "  %-22s %s, %s" carried [millivolts $value] [label $method]]
}
