# =============================================================================
# sigma.tcl
# Threshold spread of a stage's networks, and eq. (20)
# =============================================================================

namespace eval ::gf::sigma {}

# sigma_pn of two networks by eq. (20).
proc ::gf::sigma::combine {sigma_p sigma_n} {
    return [expr {sqrt($sigma_p * $sigma_p + $sigma_n * $sigma_n)}]
}

# The paper's reading: only the devices gated by the stage input count, and
# several of them in one network act as one device of their summed area, so
# that delvto_mm is divided by the square root of that area.
proc ::gf::sigma::network {description names} {
    set statistics [::gf::kit::mismatch]
    set area 0.0
    set kind ""
    foreach device [dict get $description transistors] {
        if {[dict get $device name] ni $names} continue
        if {$kind ne "" && [dict get $device kind] ne $kind} {
            ::gf::fail "[dict get $description name]: devices $names are not of one kind"
        }
        set kind [dict get $device kind]
        set area [expr {$area + [dict get $device m] * [dict get $device w_um] * [dict get $device l_um]}]
    }
    if {$kind eq "" || $area <= 0} {
        ::gf::fail "[dict get $description name]: no switching device among '$names'"
    }
    return [expr {[dict get $statistics $kind] / sqrt($area)}]
}

# sigma_p, sigma_n and sigma_pn of one chain entry, in volts.
proc ::gf::sigma::stage {description entry} {
    set up [::gf::stages::switching_devices $description $entry pull_up]
    set down [::gf::stages::switching_devices $description $entry pull_down]
    set sigma_p [network $description $up]
    set sigma_n [network $description $down]
    return [dict create sigma_p $sigma_p sigma_n $sigma_n \
        sigma_pn [combine $sigma_p $sigma_n] devices_p $up devices_n $down]
}

# The kit file and parameters that the spreads come from.
proc ::gf::sigma::source {} {
    set statistics [::gf::kit::mismatch]
    return [dict create path [dict get $statistics path] \
        nmos [dict get $statistics nmos_parameter] pmos [dict get $statistics pmos_parameter]]
}
