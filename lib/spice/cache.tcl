# =============================================================================
# cache.tcl
# Result cache keyed by deck text and input checksums
# =============================================================================

package require sha256

namespace eval ::gf::spice {
    variable version_line ""
    variable pdk_name     ihp-sg13g2
}

proc ::gf::spice::pdk_root {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        ::gf::fail "PDK_ROOT is not set"
    }
    return $::env(PDK_ROOT)
}

proc ::gf::spice::ngspice_version {} {
    variable version_line
    if {$version_line eq ""} {
        set text [exec [::gf::program ngspice] -v]
        if {![regexp {ngspice-\S+[^\n]*} $text version_line]} {
            ::gf::fail "ngspice -v printed no version line"
        }
    }
    return $version_line
}

# Checksums are kept only for the length of one batch of runs.
proc ::gf::spice::file_checksum {path} {
    variable checksums
    if {[info exists checksums($path)]} {
        return $checksums($path)
    }
    if {![file isfile $path]} {
        ::gf::fail "missing file $path"
    }
    set sum [lindex [exec [::gf::program sha256sum] $path] 0]
    if {[info exists checksums(batch)]} {
        set checksums($path) $sum
    }
    return $sum
}

# ---- files ngspice opens -----------------------------------------------------

proc ::gf::spice::expand_pdk {text root} {
    variable pdk_name
    string map [list {$PDK_ROOT} $root {$PDK} $pdk_name] $text
}

# Returns the .spiceinit path, the OSDI libraries and the source path it sets.
proc ::gf::spice::spiceinit_inputs {root} {
    variable pdk_name
    set init [file join $root $pdk_name libs.tech ngspice .spiceinit]
    if {![file isfile $init]} {
        ::gf::fail "missing kit file $init"
    }
    set text [::gf::read_text $init]
    set osdi {}
    set sourcepath {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string match {\**} $line]} continue
        if {[regexp {^osdi\s+'?([^' ]+)'?} $line -> path]} {
            lappend osdi [expand_pdk $path $root]
        }
        if {[regexp {^setcs\s+sourcepath\s*=\s*\((.*)\)} $line -> list]} {
            foreach entry $list {
                if {$entry ne {$sourcepath}} {
                    lappend sourcepath [expand_pdk $entry $root]
                }
            }
        }
    }
    return [dict create init $init osdi $osdi sourcepath $sourcepath]
}

proc ::gf::spice::resolve {name directory sourcepath} {
    set name [string trim $name {"'}]
    if {[file pathtype $name] eq "absolute"} {
        return $name
    }
    foreach base [list $directory {*}$sourcepath] {
        if {$base ne "" && [file isfile [file join $base $name]]} {
            return [file normalize [file join $base $name]]
        }
    }
    ::gf::fail "cannot find $name on the ngspice source path"
}

# The whole .lib and .include closure of a text, every section included.
proc ::gf::spice::include_closure {text directory sourcepath} {
    set pending [list [list $text $directory]]
    set found {}
    while {[llength $pending]} {
        lassign [lindex $pending 0] body base
        set pending [lrange $pending 1 end]
        foreach line [split $body \n] {
            if {![regexp -nocase {^\s*\.(include|inc|lib)\s+(\S+)} $line -> kind name]} {
                continue
            }
            if {[string equal -nocase $kind lib] && [llength [string trim $line]] < 3} {
                continue
            }
            set path [resolve $name $base $sourcepath]
            if {$path in $found} continue
            lappend found $path
            lappend pending [list [::gf::read_text $path] [file dirname $path]]
        }
    }
    return $found
}

# ---- key ---------------------------------------------------------------------

proc ::gf::spice::input_files {deck {root ""}} {
    if {$root eq ""} {
        set root [pdk_root]
    }
    set inputs [spiceinit_inputs $root]
    set files [list [dict get $inputs init] {*}[dict get $inputs osdi]]
    lappend files {*}[include_closure $deck "" [dict get $inputs sourcepath]]
    return $files
}

proc ::gf::spice::cache_key {deck {root ""}} {
    set parts [list deck $deck ngspice [ngspice_version]]
    foreach path [input_files $deck $root] {
        lappend parts [file tail $path] [file_checksum $path]
    }
    return [sha2::sha256 -hex [join $parts \n]]
}

# ---- store -------------------------------------------------------------------

proc ::gf::spice::cache_lookup {directory key deck} {
    set path [cache_path $directory $key]
    if {![file exists $path]} {
        return {}
    }
    set entry [::gf::data::read $path]
    if {![dict exists $entry deck] || [dict get $entry deck] ne $deck} {
        return {}
    }

    # an entry of another layout is a miss, not a result
    if {![dict exists $entry results] || [lsort [dict keys [dict get $entry results]]] ne {cpu_seconds measures}} {
        return {}
    }
    return [dict get $entry results]
}

proc ::gf::spice::cache_path {directory key} {
    file join $directory $key.tcl
}

proc ::gf::spice::cache_store {directory key deck results} {
    ::gf::data::write [cache_path $directory $key] "gist-floor ngspice runner" \
        [dict create deck $deck results $results]
}
