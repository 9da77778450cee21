# =============================================================================
# command.tcl
# Near-threshold stage as run by gist-floor nt
# =============================================================================

namespace eval ::gf::nt {}

# Runs the stage on a build folder, prints its rule, scores and library, and
# writes the near-threshold library, results and sign-off configuration.
proc ::gf::nt::command {build full} {
    set start [clock milliseconds]
    set results [run $build $full]
    set cells [dict get $results cells]
    set rule [dict get $results rule]
    set supply [dict get $rule supply]
    puts [format "nt: near-threshold supply %s V, twice or more the largest V_DDmin at the design point in the network reading, %.1f mV (%s of %s)" \
        $supply [expr {1e3 * [dict get $rule largest]}] [::gf::nt::rule_label [dict get $rule method]] [dict get $rule state]]
    dict for {key figures} [dict get $rule states] {
        puts [format "nt: rule input %-28s fit closed %.1f, exact %.1f; curve closed %.1f, exact %.1f; model %.1f mV" $key \
            [expr {1e3 * [dict get $figures closed]}] [expr {1e3 * [dict get $figures exact]}] \
            [expr {1e3 * [dict get $figures curve_closed]}] [expr {1e3 * [dict get $figures curve_exact]}] \
            [expr {1e3 * [dict get $figures model]}]]
    }
    puts [format "nt: slew axis scaled by inv_1's k of %s" [dict get $results k_grid]]

    # scores
    set written {}
    set misses [dict create]
    foreach cell $cells {
        dict for {key edges} [dict get $results $cell scores] {
            dict for {edge score} $edges {
                set parts [lmap {method worst} [dict get $score worst] {
                    format "%s %s" $method [expr {[lindex $worst 0] == Inf ? "n/a" : [format "%+.2f %%" [lindex $worst 0]]}]}]
                puts [format "nt: %-24s %-4s k %6.1f worst %s; written by %s" $key $edge [dict get $score k] \
                    [join $parts {, }] [expr {[dict get $score chosen] eq "" ? "none (miss)" : [dict get $score chosen]}]]
                set fitting {}
                foreach row [dict get $score rows] {
                    lassign $row method slew load delay measured error
                    if {$method ni {E2 M2} && [lsearch -exact [dict get [dict get $results cases] $key inputs points $edge fitting] [list $slew $load]] >= 0} {
                        lappend fitting [format "%s %s" $method [expr {$error == Inf ? "n/a" : [format "%+.2f %%" $error]}]]
                    }
                }
                puts "nt: $key $edge at E2's fitting runs, delay error: [join $fitting {, }]"
                set inputs [dict get $results cases $key inputs]
                foreach method $::gf::nt::methods {
                    if {[dict exists $inputs fit_failures $method $edge]} {
                        puts "nt: $key $edge: the fit of $method found no capacitances, so $method has no value: [dict get $inputs fit_failures $method $edge]"
                    }
                }
            }
        }
        if {[llength [dict get $results $cell misses]]} {
            set worst {}
            foreach miss [dict get $results $cell misses] {
                lassign $miss key edge
                set errors [lmap {method error} [dict get $results $cell scores $key $edge worst] {
                    format "%s %s" $method [expr {[lindex $error 0] == Inf ? "n/a" : [format "%+.1f %%" [lindex $error 0]]}]
                }]
                lappend worst "$key $edge worst [join $errors {, }]"
            }
            dict set misses $cell [join $worst "; "]
            continue
        }
        lappend written $cell
    }

    # library
    set folder [file join $build lib near_threshold]
    file delete -force $folder
    file mkdir [file join $folder cells]
    set name [::gf::liberty::library_name [::gf::config::get corner] $supply [::gf::config::get temperature]]
    set grids [dict create]
    set text ""
    foreach cell $written {
        set result [cell_result $cell $results $build]
        dict set grids $cell [list [dict get $result index_1] [dict get $result index_2]]
        set group [::gf::liberty::cell_group $result]
        ::gf::write_text [file join $folder cells $cell.lib] $group
        append text $group
    }
    if {![llength $written]} {
        ::gf::fail "no cell of the near-threshold library meets the bound"
    }
    set header [::gf::liberty::header [::gf::config::get corner] $supply [::gf::config::get temperature] "make nt" $grids]
    ::gf::write_text [file join $folder $name.lib] "$header$text\}\n"
    ::gf::data::write [file join $folder misses.tcl] "gist-floor nt" $misses
    dict for {cell reason} $misses {
        puts "nt: $cell left out: $reason"
    }
    puts "nt: [llength $written] cells written to [file join $folder $name.lib]"

    # results without the current grids, and the sign-off configuration
    set cases [dict create]
    dict for {key case} [dict get $results cases] {
        if {[dict exists $case inputs]} {
            foreach part {grid nominal fitted anchor fit} {
                dict unset case inputs $part
            }
        }
        dict set cases $key $case
    }
    dict set results cases $cases
    dict set results written $written
    dict set results misses $misses
    dict set results library $name
    dict set results count peak_memory_mb [::gf::usage::peak_memory_mb]
    ::gf::data::write [file join $build nt results.tcl] "gist-floor nt" $results
    ::gf::write_text [file join $build nt near_threshold.toml] [signoff_config $supply $written]

    set listed [lmap row [::gf::pending::read_rows [file join $::gf::root signoff pending]] {lindex $row 0}]
    foreach cell $cells {
        set key gist-floor:nt:$cell
        if {[dict exists $misses $cell] && $key ni $listed} {
            ::gf::fail "$cell is left out of the near-threshold library, and signoff/pending does not list $key"
        }
        if {![dict exists $misses $cell] && $key in $listed} {
            ::gf::fail "signoff/pending lists $key, and the near-threshold library holds $cell"
        }
    }
    set count [dict get $results count]
    puts [format "nt: %d network grids, %d device grids (%d over three voltages), %d capacitance decks, %d transients at V_NT" \
        [dict get $count network_grids] [dict get $count device_grids] [dict get $count three_voltage_grids] \
        [dict get $count capacitance_decks] [dict get $count transients]]
    puts [format "nt: %d E-model integrations, %.1f s of CPU in the worker pool" [dict get $count integrations] \
        [dict get $count emodel_cpu_seconds]]
    ::gf::usage::report_stage nt $start [dict get $count runs] [dict get $count decks] [dict get $count transients] \
        [dict get $count cpu_seconds]
}
