# =============================================================================
# pool.tcl
# E-model work in child processes, as many at once as the runner's workers
# =============================================================================

namespace eval ::gf::nt {
    variable pool

    # multi-node models and device grids read in this process
    variable node_models
    variable device_grids
    variable predicted [dict create]
    variable stage_models
    array set node_models {}
    array set stage_models {}
    array set device_grids {}

    # CPU seconds of the work items run since the interpreter started
    variable work_seconds 0.0
}

# Runs work items, each a dict that ::gf::nt::work takes, in child tclsh
# processes of `gist-floor nt-work`, and returns their outputs in order. A
# child that exits non-zero or writes no output fails the batch with its
# last line. Progress is printed under the runner's label.
proc ::gf::nt::pool_run {items folder} {
    variable pool
    file mkdir $folder
    array unset pool
    set pool(queue) {}
    set pool(active) 0
    set pool(left) [llength $items]
    set pool(failure) ""
    set pool(total) [llength $items]
    set pool(finished) 0
    set pool(start) [clock milliseconds]
    set index 0
    foreach item $items {
        set input [file join $folder work-$index.in]
        ::gf::data::write $input "gist-floor nt work item" $item
        lappend pool(queue) $index
        set pool(input,$index) $input
        set pool(output,$index) [file join $folder work-$index.out]
        file delete -force $pool(output,$index)
        incr index
    }
    set workers [::gf::spice::setting jobs]
    while {$pool(active) < $workers && [llength $pool(queue)]} {
        pool_launch
    }
    while {$pool(left) > 0} {
        vwait ::gf::nt::pool(left)
    }
    if {$pool(failure) ne ""} {
        ::gf::fail $pool(failure)
    }
    set results {}
    for {set index 0} {$index < [llength $items]} {incr index} {
        lappend results [::gf::data::read $pool(output,$index)]
        file delete -force $pool(input,$index) $pool(output,$index)
    }
    return $results
}

proc ::gf::nt::pool_launch {} {
    variable pool
    set pool(queue) [lassign $pool(queue) index]
    set command [list [info nameofexecutable] [file join $::gf::root bin gist-floor] nt-work \
        -input $pool(input,$index) -output $pool(output,$index)]
    set channel [open |[concat $command [list 2>@1]] r]
    fconfigure $channel -blocking 0
    set pool(log,$index) ""
    fileevent $channel readable [list ::gf::nt::pool_drain $index $channel]
    incr pool(active)
}

proc ::gf::nt::pool_drain {index channel} {
    variable pool
    append pool(log,$index) [read $channel]
    if {![eof $channel]} {
        return
    }
    lassign [::gf::usage::close_child $channel] status seconds
    variable work_seconds
    set work_seconds [expr {$work_seconds + $seconds}]
    incr pool(active) -1
    incr pool(finished)
    ::gf::spice::progress $pool(finished) $pool(total) $pool(start) "E-model items"
    if {($status ne "0" || ![file exists $pool(output,$index)]) && $pool(failure) eq ""} {
        set pool(failure) "E-model work item $index failed: [lindex [split [string trim $pool(log,$index)] \n] end]"
        set pool(queue) {}
    }
    if {$pool(failure) eq "" && [llength $pool(queue)]} {
        pool_launch
    }
    set pool(left) [expr {$pool(active) + [llength $pool(queue)]}]
}

# ---- work items --------------------------------------------------------------

# One work item: a capacitance fit {type fit grid sense edge runs supply
# levels label} or {type node_fit model grids inputs start edge runs supply
# levels label} (model nodes, nt for the stage model at V_NT, or nominal
# for the stage model on the grids given),
# answered by {capacitances ...} or by {failed message} when the fit finds
# none, or predictions {type points supply levels cases requests}, each
# request {key method edge slew load}, answered in order.
proc ::gf::nt::work {item} {
    variable integrations
    set before $integrations
    switch -- [dict get $item type] {
        fit {
            dict with item {}
            if {[catch {fit_capacitances $grid $sense $edge $runs $supply $levels $label} message]} {
                set result [dict create failed $message]
            } else {
                set result [dict create capacitances $message]
            }
        }
        node_fit {
            set inputs [dict get $item inputs]
            switch -- [dict get $item model] {
                nodes   { set model [node_model_of $inputs] }
                nt      { set model [stage_model_of $inputs] }
                nominal { set model [stage_model [dict get $inputs chain] [dict get $item grids]] }
                default { ::gf::fail "unknown model [dict get $item model] of a node fit" }
            }
            if {[catch {fit_nodes $model [dict get $inputs arc sense] [dict get $item edge] \
                    [dict get $item runs] [dict get $item start] \
                    [dict get $item supply] [dict get $item levels] [dict get $item label]} message]} {
                set result [dict create failed $message]
            } else {
                set result [dict create capacitances $message]
            }
        }
        points {
            set cases [dict get $item cases]
            set supply [dict get $item supply]
            set levels [dict get $item levels]
            set result [lmap request [dict get $item requests] {
                lassign $request key method edge slew load
                predict [dict get $cases $key] $method $edge $slew $load $supply $levels
            }]
        }
        default {
            ::gf::fail "unknown E-model work item [dict get $item type]"
        }
    }
    return [dict create result $result integrations [expr {$integrations - $before}]]
}

# The results of work items run in the pool, with their integrations added
# to this process's count.
proc ::gf::nt::pool_results {items folder} {
    variable integrations
    lmap output [pool_run $items $folder] {
        incr integrations [dict get $output integrations]
        dict get $output result
    }
}

# Predictions of many requests {key method edge slew load}, split into
# chunks of one arc state each, over the pool. Each chunk carries only its
# arc state's inputs. With memo 1, a request predicted before since the
# memo was last cleared is taken from it, and the new ones are kept.
proc ::gf::nt::predict_many {cases requests supply levels folder {memo 0}} {
    variable predicted
    set chunks [dict create]
    set order {}
    set index 0
    foreach request $requests {
        if {$memo && [dict exists $predicted $request]} {
            lappend order [list memo $request]
            continue
        }
        set key [lindex $request 0]
        set chunk [expr {$index % [::gf::spice::setting jobs]}]
        dict lappend chunks [list $key $chunk] $request
        lappend order [list [list $key $chunk] [expr {[llength [dict get $chunks [list $key $chunk]]] - 1}]]
        incr index
    }
    set items {}
    dict for {name list} $chunks {
        set key [lindex $name 0]
        set inputs [work_inputs [dict get $cases $key inputs]]
        lappend items [dict create type points supply $supply levels $levels \
            cases [dict create $key $inputs] requests $list]
    }
    set outputs [dict create]
    foreach name [dict keys $chunks] output [pool_results $items $folder] {
        dict set outputs $name $output
        if {$memo} {
            foreach request [dict get $chunks $name] prediction $output {
                dict set predicted $request $prediction
            }
        }
    }
    return [lmap place $order {
        lassign $place name position
        if {$name eq "memo"} {
            dict get $predicted $position
        } else {
            lindex [dict get $outputs $name] $position
        }
    }]
}

# The inputs of an arc state that a work item needs.
proc ::gf::nt::work_inputs {inputs} {
    dict remove $inputs nominal nominal_stages fit points
}

# The multi-node model of an arc state, its device grids read from their
# files once per process.
proc ::gf::nt::node_model_of {inputs} {
    variable node_models
    set key [dict get $inputs key]
    if {![info exists node_models($key)]} {
        set grids [dict map {device path} [dict get $inputs device_files] {
            device_grid_file $path
        }]
        set node_models($key) [dict merge [node_model [dict get $inputs network] $grids] [dict create name $key]]
    }
    return $node_models($key)
}

# The stage model of an arc state on its grids at V_NT, once per process.
proc ::gf::nt::stage_model_of {inputs} {
    variable stage_models
    set key [list [dict get $inputs key] stages]
    if {![info exists stage_models($key)]} {
        set stage_models($key) [dict merge [stage_model [dict get $inputs chain] [dict get $inputs stage_grids]] \
            [dict create name $key]]
    }
    return $stage_models($key)
}

proc ::gf::nt::device_grid_file {path} {
    variable device_grids
    if {![info exists device_grids($path)]} {
        set device_grids($path) [grid_file_read $path]
    }
    return $device_grids($path)
}
