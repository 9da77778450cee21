# =============================================================================
# curve.tcl
# Unity-gain points of a transfer curve, measured inside ngspice
# =============================================================================

namespace eval ::gf::curve {}

# Control lines that measure a DC transfer curve of the current plot. The
# slope is ngspice's deriv, which is the central difference at every inner
# point of an even sweep. The gain is the slope times the sense (-1 for an
# inverting curve), and the unity-gain points are the crossings of gain one,
# found by meas with linear interpolation between sweep points. They are
# measured only when there are exactly two, so that a curve with no gain
# prints its crossing count and peak gain alone. Probes are pairs of a name
# and an expression read at both points. A curve over another scale gives
# its input, the analysis and the scale's change per volt of input, and
# V_IL and V_IH are read from the input.
proc ::gf::curve::lines {name output sense probes {input ""}} {
    if {$sense ni {-1 1}} {
        ::gf::fail "curve $name: sense '$sense' is neither -1 nor 1"
    }
    set analysis dc
    set at when
    set output_level $output
    set factor ""
    if {$input ne ""} {
        lassign $input input_level analysis slope
        set at "find $input_level when"
        set factor " * $slope"
    }
    set lines [list \
        "* unity-gain points of $name" \
        "let ${name}_gain = $sense * deriv($output)$factor" \
        "let ${name}_excess = ${name}_gain - 1" \
        "let ${name}_size = length(${name}_excess)" \
        "let ${name}_above = ${name}_excess gt 0" \
        "let ${name}_turns = abs(${name}_above\[1,${name}_size-1\] - ${name}_above\[0,${name}_size-2\])" \
        "let ${name}_crossings = mean(${name}_turns) * length(${name}_turns)" \
        "let ${name}_peak = vecmax(${name}_gain)" \
        "print ${name}_crossings ${name}_peak" \
        "if ${name}_crossings = 2" \
        "  meas $analysis ${name}_vil $at ${name}_excess=0 cross=1" \
        "  meas $analysis ${name}_vih $at ${name}_excess=0 cross=2" \
        "  meas $analysis ${name}_out_vil find $output_level when ${name}_excess=0 cross=1" \
        "  meas $analysis ${name}_out_vih find $output_level when ${name}_excess=0 cross=2"]
    foreach {probe expression} $probes {
        lappend lines \
            "  meas $analysis ${name}_${probe}_vil find $expression when ${name}_excess=0 cross=1" \
            "  meas $analysis ${name}_${probe}_vih find $expression when ${name}_excess=0 cross=2"
    }
    lappend lines end
    return [join $lines \n]
}

# Result names that the lines print always, and those printed only for a
# curve with two unity-gain points.
proc ::gf::curve::names {name probes} {
    set always [list ${name}_crossings ${name}_peak]
    set optional [list ${name}_vil ${name}_vih ${name}_out_vil ${name}_out_vih]
    foreach {probe expression} $probes {
        lappend optional ${name}_${probe}_vil ${name}_${probe}_vih
    }
    return [list [string tolower $always] [string tolower $optional]]
}

# Reads the measures of one curve. Two unity-gain points give V_IL, V_IH and
# the outputs there, named V_OH and V_OL by the sense; none is a curve with
# no gain; one, three or more is an error. A point outside the rails is kept
# and flagged.
proc ::gf::curve::read {measures name sense vdd probes label} {
    set key [string tolower $name]
    foreach field {crossings peak} {
        if {![dict exists $measures ${key}_$field]} {
            ::gf::fail "$label: curve $name has no $field"
        }
    }
    set crossings [dict get $measures ${key}_crossings]
    set peak [dict get $measures ${key}_peak]
    if {$crossings != round($crossings) || $crossings < 0} {
        ::gf::fail "$label: curve $name has a crossing count of $crossings"
    }
    set crossings [expr {int(round($crossings))}]
    if {$crossings == 0} {
        if {[dict exists $measures ${key}_vil]} {
            ::gf::fail "$label: curve $name has no unity-gain point but a V_IL"
        }
        if {$peak >= 1.0} {
            ::gf::fail "$label: curve $name has a peak gain of $peak but no unity-gain point"
        }
        return [dict create gain none crossings 0 peak $peak]
    }
    if {$crossings != 2} {
        ::gf::fail "$label: curve $name has $crossings unity-gain points, not two"
    }
    set result [dict create gain yes crossings 2 peak $peak]
    lassign [names $name $probes] always optional
    foreach field $optional {
        if {![dict exists $measures $field]} {
            ::gf::fail "$label: curve $name has two unity-gain points but no $field"
        }
    }
    set vil [dict get $measures ${key}_vil]
    set vih [dict get $measures ${key}_vih]
    set at_vil [dict get $measures ${key}_out_vil]
    set at_vih [dict get $measures ${key}_out_vih]
    if {$vih <= $vil} {
        ::gf::fail "$label: curve $name has V_IH $vih V not above V_IL $vil V"
    }
    if {$sense < 0} {
        dict set result voh $at_vil
        dict set result vol $at_vih
    } else {
        dict set result vol $at_vil
        dict set result voh $at_vih
    }
    dict set result vil $vil
    dict set result vih $vih
    set outside {}
    foreach field {vil vih voh vol} {
        set value [dict get $result $field]
        if {$value < 0 || $value > $vdd} {
            lappend outside $field
        }
    }
    dict set result outside $outside
    set levels [dict create]
    foreach {probe expression} $probes {
        set probe_key [string tolower $probe]
        dict set levels $probe [list [dict get $measures ${key}_${probe_key}_vil] \
            [dict get $measures ${key}_${probe_key}_vih]]
    }
    dict set result probes $levels
    return $result
}
