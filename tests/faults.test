# =============================================================================
# faults.test
# Planted faults of the predictor and the V_DDmin move each one makes
# =============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

set work [scratch faults]
set build [file join $root build]
set ut [::gf::fit::thermal_voltage 25]
set faults {sigma_sum b_sign celsius}
set lengths [::gf::config::get chain_lengths_ci]
set gates [::gf::config::get vddmin design_gates]
set design_yield [::gf::config::get vddmin design_yield]

# The cell whose worst arc state has the largest |b| at the design point.
proc largest_b {} {
    set best {}
    set largest -1.0
    foreach cell [::gf::config::get cells] {
        set model [::gf::predict::cell_model [::gf::data::read [file join $::build extract $cell.tcl]] \
            [::gf::kit::describe $cell]]
        set chain [::gf::predict::chain $model $::gates $::design_yield $::ut]
        set b [dict get $chain states [dict get $chain worst] closed forms b]
        if {abs($b) > $largest} {
            set largest [expr {abs($b)}]
            set best $cell
        }
    }
    return $best
}

# The fit reading's closed form and the carried prediction that gist-floor
# vddmin of a tree prints, in volts. A run that ends in an error, or prints
# no value, fails the test.
proc answers {tree cell count yield} {
    set output [exec [info nameofexecutable] [file join $tree bin gist-floor] vddmin \
        -cells $cell -gates $count -yield $yield -method closed -build $::build 2>@1]
    if {![regexp {fit closed form +([0-9.eE+-]+) mV} $output -> closed]} {
        error "no fit closed form in: $output"
    }
    if {![regexp {\n  carried +([0-9.eE+-]+) mV, ([a-z]+)} $output -> carried method]} {
        error "no carried prediction in: $output"
    }
    return [list [expr {$closed * 1e-3}] [expr {$carried * 1e-3}] $method]
}

proc planted_copy {fault} {
    set tree [file join $::work $fault]
    file delete -force $tree
    file mkdir $tree
    foreach folder {bin lib config} {
        file copy [file join $::root $folder] [file join $tree $folder]
    }
    exec patch -p1 -s -d $tree -i [file join $::root tests faults $fault.patch]
    return $tree
}

# Moves in per cent of the fit reading's closed form and of the carried
# prediction, at every CI length and at the design point.
proc moves {fault cell} {
    set tree [planted_copy $fault]
    set result {}
    foreach count [concat $::lengths $::gates] {
        set yield [expr {$count == $::gates ? $::design_yield : [::gf::config::get vddmin yield]}]
        lassign [answers $::root $cell $count $yield] closed carried method
        lassign [answers $tree $cell $count $yield] planted_closed planted_carried
        lappend result $count [expr {100.0 * ($planted_closed / $closed - 1.0)}] \
            [expr {100.0 * ($planted_carried / $carried - 1.0)}] $method
    }
    return $result
}

set cell [largest_b]
set measured [dict create]

foreach fault $faults {
    test fault-$fault-marked "the $fault patch says in its first line that it is a deliberate test bug" -body {
        string match "Deliberate test bug:*" [lindex [split [::gf::read_text [file join $root tests faults $fault.patch]] \n] 0]
    } -result 1

    test fault-$fault-move "the $fault patch moves the fit reading's closed form of $cell by more than 10 % at the design point" -body {
        set moves [moves $fault $cell]
        dict set measured $fault $moves
        puts "fault $fault on $cell: fit closed-form move [join [lmap {count closed carried method} $moves {
            format "N=%s %+.1f %%" $count $closed}] {, }]"
        puts "fault $fault on $cell: carried ([lindex $moves 3] reading) move [join [lmap {count closed carried method} $moves {
            format "N=%s %+.1f %%" $count $carried}] {, }]"
        expr {abs([lindex $moves end-2]) > 10.0}
    } -result 1
}

test fault-sigma_sum-carried "the sigma_p + sigma_n patch moves the carried prediction of $cell by more than 10 % at the design point" -body {
    if {![dict exists $measured sigma_sum]} {
        error "the sigma_sum patch has no measured move"
    }
    expr {abs([lindex [dict get $measured sigma_sum] end-1]) > 10.0}
} -result 1

# The model answer that gist-floor vddmin of a tree prints, in volts.
proc model_answer {tree cell count yield} {
    set output [exec [info nameofexecutable] [file join $tree bin gist-floor] vddmin \
        -cells $cell -gates $count -yield $yield -method model -build $::build 2>@1]
    if {![regexp {model +([0-9.eE+-]+) mV} $output -> value]} {
        error "no model answer in: $output"
    }
    return [expr {$value * 1e-3}]
}

test fault-sigma_sum-model {the sigma_p + sigma_n patch moves the model answer of buf_8 at the design point by more than 2 %} -body {
    set tree [planted_copy sigma_sum]
    set clean [model_answer $root sg13g2_buf_8 $gates $design_yield]
    set planted [model_answer $tree sg13g2_buf_8 $gates $design_yield]
    set move [expr {100.0 * ($planted / $clean - 1.0)}]
    puts [format "fault sigma_sum on sg13g2_buf_8: model answer %.1f against %.1f mV, %+.1f %%" \
        [expr {1e3 * $planted}] [expr {1e3 * $clean}] $move]
    expr {abs($move) > 2.0}
} -result 1

file delete -force $work
cleanupTests
