# =============================================================================
# stages.tcl
# Channel-connected stages and the stage chain of an arc state
# =============================================================================

namespace eval ::gf::stages {
    variable rails {VDD VSS}
}

# ---- split -------------------------------------------------------------------

proc ::gf::stages::find {parents net} {
    upvar 1 $parents parent
    while {$parent($net) ne $net} {
        set net $parent($net)
    }
    return $net
}

# Stages in the order in which they are driven, each a dict with the output
# net, the pull-up and pull-down devices, the internal nets and the gates.
proc ::gf::stages::split {description} {
    variable rails
    set cell [dict get $description name]
    set devices [dict get $description transistors]

    # channel nets joined through drain and source
    array set parent {}
    foreach device $devices {
        set channel {}
        foreach terminal {d s} {
            set net [dict get $device $terminal]
            if {$net ni $rails} {
                lappend channel $net
                if {![info exists parent($net)]} {
                    set parent($net) $net
                }
            }
        }
        if {[llength $channel] == 0} {
            ::gf::fail "$cell: [dict get $device name] joins the two rails"
        }
        if {[llength $channel] == 2} {
            set one [find parent [lindex $channel 0]]
            set two [find parent [lindex $channel 1]]
            if {$one ne $two} {
                set parent($two) $one
            }
        }
    }

    # devices and nets per component
    set groups [dict create]
    foreach device $devices {
        foreach terminal {d s} {
            set net [dict get $device $terminal]
            if {$net ni $rails} break
        }
        dict lappend groups [find parent $net] $device
    }
    set gates {}
    foreach device $devices {
        lappend gates [dict get $device g]
    }

    set stages {}
    dict for {root members} $groups {
        set nets {}
        set up {}
        set down {}
        set stage_gates {}
        foreach device $members {
            foreach terminal {d s} {
                set net [dict get $device $terminal]
                if {$net ni $rails && $net ni $nets} {
                    lappend nets $net
                }
            }
            if {[dict get $device kind] eq "pmos"} {
                lappend up [dict get $device name]
            } else {
                lappend down [dict get $device name]
            }
            if {[dict get $device g] ni $stage_gates} {
                lappend stage_gates [dict get $device g]
            }
        }
        set outputs {}
        foreach net $nets {
            if {$net in [dict get $description outputs] || $net in $gates} {
                lappend outputs $net
            }
        }
        if {[llength $outputs] != 1} {
            ::gf::fail "$cell: the stage of nets [join [lsort $nets] {, }] drives [llength $outputs] nets, not one"
        }
        if {![llength $up] || ![llength $down]} {
            ::gf::fail "$cell: stage [lindex $outputs 0] lacks a pull-up or a pull-down network"
        }
        set output [lindex $outputs 0]
        if {$output in $stage_gates} {
            ::gf::fail "$cell: stage $output feeds its own gates"
        }
        lappend stages [dict create name $output output $output \
            pull_up [lsort $up] pull_down [lsort $down] \
            internal [lsort [lsearch -all -inline -not -exact $nets $output]] \
            gates [lsort $stage_gates]]
    }
    return [order $cell $stages]
}

# Stages sorted so that every stage follows the stages driving its gates.
proc ::gf::stages::order {cell stages} {
    set outputs [lmap stage $stages {dict get $stage output}]
    set ordered {}
    set placed {}
    while {[llength $ordered] < [llength $stages]} {
        set ready {}
        foreach stage $stages {
            set name [dict get $stage name]
            if {$name in $placed} continue
            set waiting 0
            foreach gate [dict get $stage gates] {
                if {$gate in $outputs && $gate ni $placed} {
                    set waiting 1
                }
            }
            if {!$waiting} {
                lappend ready $name
            }
        }
        if {![llength $ready]} {
            ::gf::fail "$cell: the stages form a loop"
        }
        foreach name [lsort $ready] {
            lappend placed $name
            lappend ordered [lindex $stages [lsearch -exact $outputs $name]]
        }
    }
    return $ordered
}

# ---- switch-level logic ------------------------------------------------------

# Levels of every stage output for input levels given as pin -> 0/1. A stage
# whose output is driven both ways or not at all is an error.
proc ::gf::stages::evaluate {description stages inputs} {
    set cell [dict get $description name]
    set values $inputs
    set devices [dict create]
    foreach device [dict get $description transistors] {
        dict set devices [dict get $device name] $device
    }
    foreach stage $stages {
        set edges {}
        foreach name [concat [dict get $stage pull_up] [dict get $stage pull_down]] {
            set device [dict get $devices $name]
            set gate [dict get $device g]
            if {![dict exists $values $gate]} {
                ::gf::fail "$cell: gate net $gate of $name has no level"
            }
            set on [expr {[dict get $values $gate] == ([dict get $device kind] eq "nmos")}]
            if {$on} {
                lappend edges [list [dict get $device d] [dict get $device s]]
            }
        }
        set output [dict get $stage output]
        set high [reaches $edges VDD $output VSS]
        set low  [reaches $edges VSS $output VDD]
        if {$high && $low} {
            ::gf::fail "$cell: stage $output is driven high and low at [levels $inputs]"
        }
        if {!$high && !$low} {
            ::gf::fail "$cell: stage $output floats at [levels $inputs]"
        }
        dict set values $output $high
    }
    return $values
}

proc ::gf::stages::levels {inputs} {
    set text {}
    dict for {pin level} $inputs {
        lappend text $pin=$level
    }
    return [join $text { }]
}

# Whether a path of conducting devices joins two nets without the blocked one.
proc ::gf::stages::reaches {edges from to blocked} {
    set seen [list $from]
    set frontier [list $from]
    while {[llength $frontier]} {
        set next {}
        foreach net $frontier {
            foreach edge $edges {
                lassign $edge one two
                foreach {here there} [list $one $two $two $one] {
                    if {$here eq $net && $there ni $seen && $there ne $blocked} {
                        lappend seen $there
                        lappend next $there
                    }
                }
            }
        }
        set frontier $next
    }
    return [expr {$to in $seen}]
}

# ---- chain of an arc state ---------------------------------------------------

# Stages that switch when the arc's pin switches with its side inputs held,
# from the pin to the output. Each entry holds the stage input and the level
# of every other gate: 0 or 1 when held, in when it moves with the stage
# input and !in when it moves against it.
proc ::gf::stages::chain {description stages arc} {
    set cell [dict get $description name]
    set pin [dict get $arc pin]
    set side [dict get $arc side]
    set low  [evaluate $description $stages [dict merge $side [dict create $pin 0]]]
    set high [evaluate $description $stages [dict merge $side [dict create $pin 1]]]

    set switching {}
    foreach stage $stages {
        set output [dict get $stage output]
        if {[dict get $low $output] != [dict get $high $output]} {
            lappend switching $stage
        }
    }
    set output [lindex [dict get $description outputs] 0]
    if {![llength $switching] || [dict get [lindex $switching end] output] ne $output} {
        ::gf::fail "$cell: output $output does not switch with $pin at [levels $side]"
    }

    set chain {}
    set input $pin
    foreach stage $switching {
        set name [dict get $stage name]
        if {$input ni [dict get $stage gates]} {
            ::gf::fail "$cell: stage $name switches with $pin but is not driven by $input"
        }
        if {[dict get $low $name] == [dict get $low $input]} {
            ::gf::fail "$cell: stage $name does not invert $input"
        }
        set sides [dict create]
        foreach gate [dict get $stage gates] {
            if {$gate eq $input} continue
            if {[dict get $low $gate] == [dict get $high $gate]} {
                dict set sides $gate [dict get $low $gate]
            } elseif {[dict get $low $gate] == [dict get $low $input]} {
                dict set sides $gate in
            } else {
                dict set sides $gate !in
            }
        }
        lappend chain [dict create stage $name input $input output [dict get $stage output] \
            sides $sides pull_up [dict get $stage pull_up] pull_down [dict get $stage pull_down] \
            internal [dict get $stage internal]]
        set input [dict get $stage output]
    }

    set inverting [expr {[llength $chain] % 2}]
    set expected [expr {[dict get $arc sense] eq "negative_unate"}]
    if {$inverting != $expected} {
        ::gf::fail "$cell: $pin at [levels $side] passes [llength $chain] stages, which does not give [dict get $arc sense]"
    }
    return $chain
}

# Devices of a chain entry whose gate is the stage input.
proc ::gf::stages::switching_devices {description entry network} {
    set result {}
    foreach device [dict get $description transistors] {
        if {[dict get $device name] in [dict get $entry $network] \
                && [dict get $device g] eq [dict get $entry input]} {
            lappend result [dict get $device name]
        }
    }
    return $result
}
