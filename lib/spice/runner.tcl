# =============================================================================
# runner.tcl
# ngspice worker pool, one run folder per deck
# =============================================================================

namespace eval ::gf::spice {
    variable settings [dict create \
        jobs      "" \
        runs      "" \
        cache     "" \
        label     "" \
        use_cache 1]
    variable pool

    # Log lines that name an error or warning but are no fault of the run.
    variable allowed_lines {}
}

proc ::gf::spice::configure {args} {
    variable settings
    foreach {option value} $args {
        set key [string trimleft $option -]
        if {![dict exists $settings $key]} {
            ::gf::fail "unknown runner option $option"
        }
        if {$key eq "label" && ![regexp {^([A-Za-z0-9_.-]+)?$} $value]} {
            ::gf::fail "progress label '$value' is not a plain stage name"
        }
        dict set settings $key $value
    }
    return $settings
}

proc ::gf::spice::setting {key} {
    variable settings
    set value [dict get $settings $key]
    if {$value ne ""} {
        return $value
    }
    switch -- $key {
        runs  { return [file join $::gf::root build runs] }
        cache { return [file join $::gf::root build cache] }
        jobs  { return [core_count] }
    }
    return $value
}

# GNU nproc honours OMP_NUM_THREADS, which every run sets to one, so those
# variables are cleared for the call.
proc ::gf::spice::core_count {} {
    if {![catch {exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc} count] && [string is integer -strict $count] && $count > 0} {
        return $count
    }
    return 1
}

# ---- log scan ----------------------------------------------------------------

proc ::gf::spice::scan_log {text label {allowed_here {}}} {
    variable allowed_lines
    foreach line [split $text \n] {
        if {![regexp -nocase {\m(error|warning)} $line]} continue
        set allowed 0
        foreach pattern [concat $allowed_lines $allowed_here] {
            if {[regexp -- $pattern $line]} {
                set allowed 1
                break
            }
        }
        if {!$allowed} {
            ::gf::fail "$label: ngspice reported '[string trim $line]'"
        }
    }
}

# ---- progress ----------------------------------------------------------------

# Whether a batch of total jobs prints its progress when done of them have
# finished: a batch of ten or more prints at every tenth and at the last.
proc ::gf::spice::progress_due {done total} {
    foreach {name value} [list done $done total $total] {
        if {![string is integer -strict $value] || $value < 0} {
            ::gf::fail "progress $name '$value' is not a whole number of zero or more"
        }
    }
    if {$done > $total} {
        ::gf::fail "progress of $done jobs done exceeds the batch of $total"
    }
    if {$total < 10 || $done == 0} {
        return 0
    }
    expr {$done == $total || $done % (($total + 9) / 10) == 0}
}

# Prints a progress line under the stage's label, and nothing for a batch
# run without one, such as a test's.
proc ::gf::spice::progress {done total start noun} {
    set label [setting label]
    if {$label eq "" || ![progress_due $done $total]} {
        return
    }
    puts [format "%s: %d of %d %s done, %.0f s" $label $done $total $noun \
        [expr {([clock milliseconds] - $start) / 1000.0}]]
    flush stdout
}

# ---- one run -----------------------------------------------------------------

proc ::gf::spice::prepare {job key} {
    set name [dict get $job name]
    if {![regexp {^[A-Za-z0-9_.-]+$} $name]} {
        ::gf::fail "run name '$name' is not a plain file name"
    }
    set folder [folder $job $key]
    file delete -force $folder
    file mkdir $folder
    set inputs [spiceinit_inputs [pdk_root]]
    file copy -force [dict get $inputs init] [file join $folder .spiceinit]
    ::gf::write_text [file join $folder deck.sp] [dict get $job deck]
    return $folder
}

proc ::gf::spice::collect {job folder log} {
    set label "ngspice run in $folder"
    scan_log $log $label [expr {[dict exists $job allow] ? [dict get $job allow] : {}}]
    set expected [expr {[dict exists $job expect] ? [dict get $job expect] : {}}]
    set optional [expr {[dict exists $job optional] ? [dict get $job optional] : {}}]
    set measures [parse_measures $log $expected $label $optional]
    if {[dict exists $job print]} {
        dict for {vector blocks} [parse_prints $log [dict get $job print] $label] {
            if {[dict exists $measures $vector]} {
                ::gf::fail "$label: $vector is both a result and a printed vector"
            }
            dict set measures $vector $blocks
        }
    }
    return $measures
}

proc ::gf::spice::folder {job key} {
    file join [setting runs] [dict get $job name]-[string range $key 0 11]
}

proc ::gf::spice::launch {index} {
    variable pool
    set job [lindex $pool(jobs) $index]
    set folder [prepare $job [lindex $pool(keys) $index]]
    set pool(folder,$index) $folder
    set pool(log,$index) ""
    set here [pwd]
    cd $folder
    try {
        set channel [open |[list [::gf::program ngspice] -b deck.sp 2>@1] r]
    } finally {
        cd $here
    }
    fconfigure $channel -blocking 0 -translation auto
    fileevent $channel readable [list ::gf::spice::drain $index $channel]
    incr pool(active)
}

proc ::gf::spice::drain {index channel} {
    variable pool
    append pool(log,$index) [read $channel]
    if {![eof $channel]} {
        return
    }
    lassign [::gf::usage::close_child $channel] status seconds
    set folder $pool(folder,$index)
    set log $pool(log,$index)
    ::gf::write_text [file join $folder deck.log] $log
    incr pool(active) -1
    finished
    set pool(cpu) [expr {$pool(cpu) + $seconds}]

    # The next run starts before this one's log is read, so that the workers
    # stay busy while Tcl parses it.
    set job [lindex $pool(jobs) $index]
    if {$status ne "0"} {
        failed $index "ngspice run in $folder exited with status $status" $seconds
        fill_pool
        return
    }
    fill_pool
    if {[catch {collect $job $folder $log} measures]} {
        failed $index $measures $seconds
    } else {
        set results [dict create measures $measures cpu_seconds $seconds]
        set pool(result,$index) $results
        if {[setting use_cache]} {
            cache_store [setting cache] [lindex $pool(keys) $index] [dict get $job deck] $results
        }
    }
    if {[llength $pool(failures)] && $pool(active) == 0} {
        set pool(done) 1
    }
}

# A failed run stops the batch, or in a tolerant batch is kept as the job's
# result with its message.
proc ::gf::spice::failed {index message seconds} {
    variable pool
    if {$pool(tolerant)} {
        set pool(result,$index) [dict create failed $message cpu_seconds $seconds]
        if {$pool(active) == 0 && ![llength $pool(queue)]} {
            set pool(done) 1
        }
    } else {
        lappend pool(failures) $message
    }
}

proc ::gf::spice::finished {} {
    variable pool
    incr pool(finished)
    progress $pool(finished) [llength $pool(jobs)] $pool(start) runs
}

proc ::gf::spice::fill_pool {} {
    variable pool
    while {$pool(active) < $pool(limit) && [llength $pool(queue)] \
           && [llength $pool(failures)] == 0} {
        set index [lindex $pool(queue) 0]
        set pool(queue) [lrange $pool(queue) 1 end]
        if {[catch {launch $index} message]} {
            finished
            failed $index $message 0.0
        }
    }
    if {$pool(active) == 0} {
        set pool(done) 1
    }
}

# ---- batch -------------------------------------------------------------------

# Runs a list of jobs, each a dict with name, deck, expect (result names) and
# optional (names that may be missing), optionally allow (patterns of log
# lines that are no fault of this run) and print (pairs of a printed vector
# and its number of blocks, kept in the measures as lists of blocks), and
# returns for each job, in the same order, its measures, the ngspice CPU
# seconds of the run that made them, its cache key and its run folder. A
# failed run fails the batch; with -tolerant 1 the batch runs on, and a
# failed job's result holds failed, its message, in place of measures.
# Progress is printed under the runner's label, with runs read from the
# cache counted as done.
proc ::gf::spice::run {jobs args} {
    variable pool
    set limit [setting jobs]
    set tolerant 0
    foreach {option value} $args {
        switch -- $option {
            -jobs     { set limit $value }
            -tolerant { set tolerant $value }
            default   { ::gf::fail "unknown option $option" }
        }
    }
    if {![string is integer -strict $limit] || $limit < 1} {
        ::gf::fail "worker count '$limit' is not a positive whole number"
    }
    ::gf::program ngspice

    array unset pool
    set pool(jobs)     $jobs
    set pool(keys)     {}
    set pool(queue)    {}
    set pool(limit)    $limit
    set pool(active)   0
    set pool(failures) {}
    set pool(tolerant) $tolerant
    set pool(done)     0
    set pool(cpu)      0.0
    set pool(start)    [clock milliseconds]

    # names and keys
    variable checksums
    array unset checksums
    set checksums(batch) 1
    set names {}
    foreach job $jobs {
        foreach field {name deck} {
            if {![dict exists $job $field]} {
                ::gf::fail "run job without $field"
            }
        }
        if {[dict get $job name] in $names} {
            ::gf::fail "two runs are named [dict get $job name]"
        }
        if {![regexp -line -nocase {^\s*\.options\M.*\mnum_threads\s*=\s*1\M} [dict get $job deck]]} {
            ::gf::fail "deck of run [dict get $job name] does not set .options num_threads=1"
        }
        lappend names [dict get $job name]
        lappend pool(keys) [cache_key [dict get $job deck]]
    }
    array unset checksums

    # cached results
    set index 0
    foreach job $jobs key $pool(keys) {
        set hit {}
        if {[setting use_cache]} {
            set hit [cache_lookup [setting cache] $key [dict get $job deck]]
        }
        if {$hit ne ""} {
            set pool(result,$index) $hit
        } else {
            lappend pool(queue) $index
        }
        incr index
    }
    set queued [llength $pool(queue)]
    set pool(finished) [expr {[llength $jobs] - $queued}]
    progress $pool(finished) [llength $jobs] $pool(start) runs

    # The tick rate is read now, because reading it later would start a child
    # of its own while runs are timed.
    ::gf::usage::ticks

    # runs, with the thread count and kit name forced for every child
    set saved {}
    foreach {variable value} [list PDK ihp-sg13g2 OMP_NUM_THREADS 1] {
        lappend saved $variable [expr {[info exists ::env($variable)] ? [list 1 $::env($variable)] : [list 0 {}]}]
        set ::env($variable) $value
    }
    try {
        if {[llength $pool(queue)]} {
            fill_pool
            if {!$pool(done)} {
                vwait ::gf::spice::pool(done)
            }
        }
    } finally {
        foreach {variable state} $saved {
            lassign $state present value
            if {$present} {
                set ::env($variable) $value
            } else {
                unset -nocomplain ::env($variable)
            }
        }
    }
    variable last_counts [dict create runs $queued cached [expr {[llength $jobs] - $queued}] \
        cpu_seconds $pool(cpu)]
    if {[llength $pool(failures)]} {
        ::gf::fail [join $pool(failures) \n]
    }

    set results {}
    for {set index 0} {$index < [llength $jobs]} {incr index} {
        set key [lindex $pool(keys) $index]
        lappend results [dict merge $pool(result,$index) \
            [dict create key $key folder [folder [lindex $jobs $index] $key]]]
    }
    return $results
}
