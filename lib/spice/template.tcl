# =============================================================================
# template.tcl
# SPICE deck templates with @NAME@ fields
# =============================================================================

namespace eval ::gf::spice {}

proc ::gf::spice::template_path {name} {
    set path [file join $::gf::root decks $name.sp.tpl]
    if {![file exists $path]} {
        ::gf::fail "missing deck template $path"
    }
    return $path
}

proc ::gf::spice::fields {text} {
    set names {}
    foreach {match name} [regexp -all -inline {@([A-Z][A-Z0-9_]*)@} $text] {
        if {$name ni $names} {
            lappend names $name
        }
    }
    return $names
}

# Fill every field of a template; an unfilled field or a value for no field fails.
proc ::gf::spice::fill {text values {label template}} {
    set names [fields $text]
    foreach name $names {
        if {![dict exists $values $name]} {
            ::gf::fail "$label: field @$name@ is not filled"
        }
    }
    set map {}
    dict for {name value} $values {
        if {$name ni $names} {
            ::gf::fail "$label: value given for $name, which is no field"
        }
        lappend map @$name@ $value
    }
    set deck [string map $map $text]
    if {[regexp {@[A-Z][A-Z0-9_]*@} $deck left]} {
        ::gf::fail "$label: field $left is left after filling"
    }
    return $deck
}

proc ::gf::spice::deck {name values} {
    return [fill [::gf::read_text [template_path $name]] $values $name.sp.tpl]
}
