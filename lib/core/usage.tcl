# =============================================================================
# usage.tcl
# CPU seconds, peak memory and each stage's cost line
# =============================================================================

namespace eval ::gf::usage {
    variable ticks ""
}

# Clock ticks per second of the times in /proc/PID/stat.
proc ::gf::usage::ticks {} {
    variable ticks
    if {$ticks eq ""} {
        set value [exec [::gf::program getconf] CLK_TCK]
        if {![string is integer -strict $value] || $value < 1} {
            ::gf::fail "getconf CLK_TCK printed '$value', not a tick rate"
        }
        set ticks $value
    }
    return $ticks
}

# ---- status texts ------------------------------------------------------------

# Peak resident memory in kB from the text of /proc/PID/status.
proc ::gf::usage::peak_kb {text} {
    set found [regexp -all -line -inline {^VmHWM:.*$} $text]
    if {[llength $found] != 1} {
        ::gf::fail "process status holds [llength $found] VmHWM lines, not one"
    }
    if {![regexp {^VmHWM:\s+(\d+)\s+kB\s*$} [lindex $found 0] -> kb]} {
        ::gf::fail "process status line '[lindex $found 0]' is not a size in kB"
    }
    return $kb
}

# Own and waited-for children's CPU time, in ticks, from the text of
# /proc/PID/stat. The command name in the second field is in parentheses and
# may hold spaces, so fields are counted after its closing parenthesis.
proc ::gf::usage::cpu_ticks {text} {
    set close [string last ")" $text]
    if {$close < 0} {
        ::gf::fail "process stat text has no command name"
    }
    set fields [split [string trim [string range $text [expr {$close + 1}] end]] " "]
    if {[llength $fields] < 15} {
        ::gf::fail "process stat text holds [llength $fields] fields after the name, not 15 or more"
    }
    set result [dict create]
    foreach name {user system children_user children_system} position {11 12 13 14} {
        set value [lindex $fields $position]
        if {![string is wide -strict $value] || $value < 0} {
            ::gf::fail "process stat field $name is '$value', not a tick count"
        }
        dict set result $name $value
    }
    return $result
}

# ---- this process ------------------------------------------------------------

proc ::gf::usage::peak_memory_mb {} {
    expr {[peak_kb [::gf::read_text /proc/self/status]] / 1024.0}
}

# CPU seconds of this process and of the children it has waited for.
proc ::gf::usage::cpu_seconds {} {
    set counts [cpu_ticks [::gf::read_text /proc/self/stat]]
    set rate [ticks]
    dict create \
        own      [expr {([dict get $counts user] + [dict get $counts system]) / double($rate)}] \
        children [expr {([dict get $counts children_user] + [dict get $counts children_system]) / double($rate)}]
}

# Closes a pipe to a child that has ended, waiting for it, and returns its
# exit status (0, its code, or its message in parentheses) and the CPU
# seconds that it used. A blocking close waits for the child, so the
# children's CPU time read around it is this child's own.
proc ::gf::usage::close_child {channel} {
    fconfigure $channel -blocking 1
    set before [dict get [cpu_seconds] children]
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status [lindex $code 2]
        } elseif {[lindex $code 0] ne "NONE"} {
            set status "($message)"
        }
    }
    return [list $status [expr {[dict get [cpu_seconds] children] - $before}]]
}

# ---- stage line --------------------------------------------------------------

# Wall time, decks, transients, ngspice CPU seconds of the runs made now, the
# stage's own CPU seconds and its peak resident memory.
proc ::gf::usage::report_stage {stage start runs decks {transients 0} {ngspice_seconds 0.0}} {
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    set own [dict get [cpu_seconds] own]
    puts [format "stage %-24s %7.1f s wall, %4d decks (%d run, %d from cache), %5d transients,\
        %7.1f s ngspice CPU, %6.1f s own CPU, %6.1f MB peak" \
        $stage $seconds $decks $runs [expr {$decks - $runs}] $transients $ngspice_seconds \
        $own [peak_memory_mb]]
}

