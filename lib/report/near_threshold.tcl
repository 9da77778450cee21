# =============================================================================
# near_threshold.tcl
# Per-cell summary and histograms of the near-threshold scores
# =============================================================================

namespace eval ::gf::report {}

# ---- scores of a cell --------------------------------------------------------

# A row of an edge table's scores: method, slew, load, then delay predicted,
# measured and its error in % and ns, then the same of the transition.
proc ::gf::report::check_row {label row} {
    if {[catch {llength $row} count] || $count != 11} {
        ::gf::fail "$label: score row '$row' does not hold 11 fields"
    }
    if {[lindex $row 0] ni $::gf::nt::methods} {
        ::gf::fail "$label: score row names method '[lindex $row 0]', not one of $::gf::nt::methods"
    }
}

# One edge table's scores, checked: the method written is known or empty,
# the transients a positive count, every method's worst error a pair, and
# every row of the method written holds finite errors. Returns the delay
# and transition errors {percent ns} of the method written.
proc ::gf::report::written_errors {label score} {
    if {[catch {dict size $score}]} {
        ::gf::fail "$label: scores entry is not a dictionary"
    }
    foreach name {chosen rows transients worst} {
        if {![dict exists $score $name]} {
            ::gf::fail "$label: scores entry has no $name"
        }
    }
    set chosen [dict get $score chosen]
    if {$chosen ne "" && $chosen ni $::gf::nt::methods} {
        ::gf::fail "$label: method written '$chosen' is not one of $::gf::nt::methods"
    }
    set transients [dict get $score transients]
    if {![string is integer -strict $transients] || $transients < 1} {
        ::gf::fail "$label: transient count '$transients' is not a positive whole number"
    }
    foreach method $::gf::nt::methods {
        if {![dict exists [dict get $score worst] $method]} {
            ::gf::fail "$label: method $method has no worst error"
        }
        set worst [dict get $score worst $method]
        if {[llength $worst] != 2 || ![string is double -strict [lindex $worst 0]]
                || ![string is double -strict [lindex $worst 1]]} {
            ::gf::fail "$label: worst error '$worst' of method $method is not {percent ns}"
        }
    }

    set delays {}
    set transitions {}
    foreach row [dict get $score rows] {
        check_row $label $row
        if {[lindex $row 0] ne $chosen} continue
        foreach position {5 6 9 10} {
            if {![::gf::is_number [lindex $row $position]]} {
                ::gf::fail "$label: error '[lindex $row $position]' of method $chosen at\
                    [lindex $row 1] ns, [lindex $row 2] pF is not a finite number"
            }
        }
        lappend delays [lrange $row 5 6]
        lappend transitions [lrange $row 9 10]
    }
    if {$chosen ne "" && ![llength $delays]} {
        ::gf::fail "$label: method written $chosen has no score row"
    }
    return [list $delays $transitions]
}

# Summary of one scored cell of the nt results. A worst error is the one
# of largest ratio to its allowance, as the choice of method takes it, so a
# larger percentage that the ps floor covers is not the worst. A cell with
# no edge table written has an empty worst and median.
proc ::gf::report::cell_summary {cell entry percent floor_ns} {
    if {[catch {dict size $entry}]} {
        ::gf::fail "$cell: nt results entry is not a dictionary"
    }
    foreach name {scores misses} {
        if {![dict exists $entry $name]} {
            ::gf::fail "$cell: nt results entry has no $name"
        }
    }
    set scores [dict get $entry scores]
    if {[catch {dict size $scores} size] || $size == 0} {
        ::gf::fail "$cell: no scored edge table"
    }

    # every edge table
    set written [dict create]
    set unwritten {}
    set delays {}
    set transitions {}
    set transients 0
    set tables 0
    set method_errors [dict create]
    dict for {key edges} $scores {
        if {[catch {dict size $edges} size] || $size == 0} {
            ::gf::fail "$cell $key: scores entry holds no edge"
        }
        dict for {edge score} $edges {
            if {$edge ni {rise fall}} {
                ::gf::fail "$cell $key: scores entry names edge '$edge', not rise or fall"
            }
            lassign [written_errors "$cell $key $edge" $score] edge_delays edge_transitions
            set chosen [dict get $score chosen]
            if {$chosen eq ""} {
                lappend unwritten [list $key $edge]
            } else {
                dict incr written $chosen
            }
            lappend delays {*}$edge_delays
            lappend transitions {*}$edge_transitions
            incr transients [dict get $score transients]
            incr tables
            foreach method $::gf::nt::methods {
                dict lappend method_errors $method [dict get $score worst $method]
            }
        }
    }

    # the misses must name exactly the edge tables without a method
    set misses [dict get $entry misses]
    if {[lsort $misses] ne [lsort $unwritten]} {
        ::gf::fail "$cell: misses {$misses} are not the edge tables without a method {$unwritten}"
    }

    set result [dict create written $written unwritten [llength $unwritten] transients $transients \
        tables $tables left_out [expr {[llength $misses] > 0}] \
        delay_errors [lmap error $delays {lindex $error 0}]]
    foreach kind {delay transition} errors [list $delays $transitions] {
        if {![llength $errors]} {
            dict set result $kind [dict create worst "" median ""]
            continue
        }
        dict set result $kind [dict create worst [lindex [::gf::nt::worst $errors $percent $floor_ns] 0] \
            median [::gf::stats::median [lmap error $errors {expr {abs([lindex $error 0])}}]]]
    }
    dict set result method_worst [dict map {method errors} $method_errors {
        lindex [::gf::nt::worst $errors $percent $floor_ns] 0
    }]
    return $result
}

# Methods written as counts, most first and cheaper first on a tie, then
# the edge tables without a method, such as "M2 x3, E2 x1, none x1".
proc ::gf::report::written_text {written unwritten} {
    set pairs {}
    foreach method $::gf::nt::methods {
        if {[dict exists $written $method]} {
            lappend pairs [list $method [dict get $written $method]]
        }
    }
    set parts [lmap pair [lsort -integer -decreasing -index 1 $pairs] {
        format "%s x%d" {*}$pair
    }]
    if {$unwritten > 0} {
        lappend parts "none x$unwritten"
    }
    return [join $parts {, }]
}

proc ::gf::report::percent_text {value {format %+.2f}} {
    if {$value eq "" || $value == Inf} {
        return n/a
    }
    return [format $format $value]
}

# ---- section lines -----------------------------------------------------------

# The per-cell table, the table of cells left out and the sentence on the
# delay-error histograms, which are drawn into folder.
proc ::gf::report::nt_cell_lines {results settings folder} {
    set percent [dict get $settings bound_pct]
    set floor_ns [expr {[dict get $settings bound_ps] * 1e-3}]
    if {![dict exists $results cells] || ![llength [dict get $results cells]]} {
        ::gf::fail "nt results name no scored cell"
    }
    set summaries [dict create]
    foreach cell [dict get $results cells] {
        if {![dict exists $results $cell]} {
            ::gf::fail "$cell: nt results hold no entry"
        }
        dict set summaries $cell [cell_summary $cell [dict get $results $cell] $percent $floor_ns]
    }

    # summary per cell
    set lines {}
    lappend lines "The table below gives, per cell, the methods written with the number of edge\
        tables each writes, and the worst and median delay and transition errors of those methods\
        over their own scoring runs, in per cent. A worst error is the one that uses the largest\
        share of what the bound allows at its run, and is given with its sign. A median is taken\
        over magnitudes. The worst errors of the per-edge table further below are taken the same\
        way. The transients are those spent at V_NT on the cell's scoring, fitting and capacitance\
        runs, against the 64 of a direct 8 x 8 table for each edge table. A cell left out of the\
        library is marked so, and its edge tables that no method brings within the bound are\
        counted as none." ""
    lappend lines "| Cell | Written | Delay worst / median (%) | Transition worst / median (%) | Transients | Direct 8 x 8 |"
    lappend lines "|---|---|---|---|---|---|"
    dict for {cell summary} $summaries {
        set written [written_text [dict get $summary written] [dict get $summary unwritten]]
        if {[dict get $summary left_out]} {
            set written "left out ($written)"
        }
        set cells [list $cell $written]
        foreach kind {delay transition} {
            lappend cells "[percent_text [dict get $summary $kind worst]] /\
                [percent_text [dict get $summary $kind median] %.2f]"
        }
        lappend cells [dict get $summary transients] [expr {64 * [dict get $summary tables]}]
        lappend lines "| [join $cells { | }] |"
    }
    lappend lines ""

    # cells left out
    set left {}
    dict for {cell summary} $summaries {
        if {![dict get $summary left_out]} continue
        set cells [list $cell]
        foreach method $::gf::nt::methods {
            lappend cells [percent_text [dict get $summary method_worst $method]]
        }
        lappend cells [dict get $summary unwritten]
        lappend left "| [join $cells { | }] |"
    }
    if {[llength $left]} {
        lappend lines "The table below gives every method's worst error over all edge tables of each\
            cell left out (delay and transition together, in per cent, n/a where the method has no\
            value at some run), and the number of its edge tables without a method." ""
        lappend lines "| Cell | [join $::gf::nt::methods { | }] | Without a method |"
        lappend lines "|[string repeat ---| [expr {[llength $::gf::nt::methods] + 2}]]"
        lappend lines {*}$left ""
    }

    # histograms
    file mkdir $folder
    set drawn {}
    set bare {}
    dict for {cell summary} $summaries {
        set errors [dict get $summary delay_errors]
        if {![llength $errors]} {
            lappend bare $cell
            continue
        }
        lappend drawn [file tail [error_histogram [file join $folder nt_delay_error_$cell.png] $cell $errors]]
    }
    set sentence "Histograms of the delay error of the method written on each edge table, at that\
        method's own scoring runs, are counted per cell in 0.25 % bins and drawn beside the built\
        report as [join $drawn {, }]. They are not committed."
    if {![llength $drawn]} {
        set sentence "No cell has an edge table written, so no delay-error histogram is drawn."
    }
    if {[llength $bare] && [llength $drawn]} {
        append sentence " The cells [join $bare {, }] have no edge table written and no histogram."
    }
    lappend lines $sentence ""
    return $lines
}
