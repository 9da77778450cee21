# =============================================================================
# sigma.tcl
# Threshold spread of a stage's networks, and eq. (20)
# =============================================================================

namespace eval ::gf::sigma {
    # A step of the wrong orientation turns a weight into its opposite.
    # Devices on an off branch mostly weigh under 0.1, and their effect,
    # through the branch's inner net, can take either sign: the first build
    # measured -0.031 at 0.06 V (a21oi_1, B1 with A1 = 0 and A2 = 1). Near
    # the gain edge the devices beside the switching one move V_IL and V_IH
    # apart, and the central differences gave them weights on V_IH of -0.13
    # to -0.90 (a21oi_1 and xnor2_1 at 0.09 V, nand3_1 at 0.12 V). A weight
    # below this floor is an error of the network reading, and the
    # extraction keeps such a supply without one; a weight between the
    # floor and zero is kept as measured.
    variable weight_floor -0.1
}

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

# ---- network reading ---------------------------------------------------------

# Shifts of V_IL and V_IH per volt of threshold of the devices named, as the
# central difference of the curves with each device stepped up and down.
proc ::gf::sigma::sensitivities {steps shifts devices label} {
    set result [dict create]
    foreach device $devices {
        if {![dict exists $shifts $device] || ![dict exists $steps $device]} {
            ::gf::fail "$label: $device has no stepped curve"
        }
        set levels [dict get $shifts $device]
        set numbers [lmap level $levels {string is double -strict $level}]
        if {[llength $levels] != 4 || 0 in $numbers} {
            ::gf::fail "$label: $device has stepped levels '$levels', not V_IL and V_IH stepped up and down"
        }
        set step [dict get $steps $device]
        if {![string is double -strict $step] || $step == 0} {
            ::gf::fail "$label: $device has a threshold step of '$step' V"
        }
        lassign $levels vil_up vih_up vil_down vih_down
        set span [expr {2.0 * abs($step)}]
        dict set result $device [list [expr {($vil_up - $vil_down) / $span}] [expr {($vih_up - $vih_down) / $span}]]
    }
    return $result
}

# The network reading of one stage at one supply. Every device of the stage
# was stepped up and down by a fraction of sigma_VT of threshold, one at a
# time, and V_IL and V_IH were measured. A device's weight on each side is
# its shift per volt of threshold over that of its network's switching
# device, and a network's spread is the root-sum-square of weight times
# sigma_VT, in volts of the switching device's threshold. Eq. (20) then
# combines the networks into sigma_pn,IL and sigma_pn,IH. No weight floor
# is applied here.
proc ::gf::sigma::weigh {description entry steps shifts label} {
    set sigmas [dict create]
    foreach device [dict get $description transistors] {
        dict set sigmas [dict get $device name] [dict get $device sigma_vt]
    }
    set result [dict create devices {}]
    foreach network {pull_down pull_up} short {n p} {
        set switching [::gf::stages::switching_devices $description $entry $network]
        if {[llength $switching] != 1} {
            ::gf::fail "$label: the $network network has [llength $switching] devices on the stage input, and the weights need one"
        }
        set reference [lindex $switching 0]
        set per_volt [sensitivities $steps $shifts [concat $reference [dict get $entry $network]] $label]
        foreach side {il ih} position {0 1} {
            set base [lindex [dict get $per_volt $reference] $position]
            if {abs($base * 2.0 * [dict get $steps $reference]) < 1e-6} {
                ::gf::fail "$label: the steps of $reference move V_[string toupper $side] by less than 1 uV"
            }
            set sum 0.0
            foreach device [dict get $entry $network] {
                set weight [expr {[lindex [dict get $per_volt $device] $position] / $base}]
                dict set result devices $device w_$side $weight
                dict set result devices $device network $network
                dict set result devices $device sigma_vt [dict get $sigmas $device]
                set sum [expr {$sum + ($weight * [dict get $sigmas $device]) ** 2}]
            }
            dict set result sigma_${side}_$short [expr {sqrt($sum)}]
        }
    }
    dict set result sigma_pn_il [combine [dict get $result sigma_il_p] [dict get $result sigma_il_n]]
    dict set result sigma_pn_ih [combine [dict get $result sigma_ih_p] [dict get $result sigma_ih_n]]
    return $result
}

# Weights of a reading that lie below the floor, as text, or an empty list.
proc ::gf::sigma::floor_misses {reading} {
    set misses {}
    dict for {device info} [dict get $reading devices] {
        foreach side {il ih} {
            set weight [dict get $info w_$side]
            if {$weight < $::gf::sigma::weight_floor} {
                lappend misses [format "%s %.4g on V_%s" $device $weight [string toupper $side]]
            }
        }
    }
    return $misses
}

# The network reading with every weight at or above the floor.
proc ::gf::sigma::network_reading {description entry steps shifts label} {
    set reading [weigh $description $entry $steps $shifts $label]
    set misses [floor_misses $reading]
    if {[llength $misses]} {
        ::gf::fail "$label: weights below the floor of $::gf::sigma::weight_floor against the network's switching device, [join $misses {, }]"
    }
    return $reading
}

# ---- one-point check of the network reading ----------------------------------

# The spreads of V_IL and V_IH of a lone cell over count fixed-seed draws of
# every gate source from N(0, sigma_VT^2), beside sigma_pn,IL/2 and
# sigma_pn,IH/2 of the network reading, recomputed from the stored shifts of
# the arc state's stage at that supply. Returns both, their errors in per
# cent, the samples without two unity-gain points, and the first-order
# spread, the root-sum-square of every device's shift per volt times its
# sigma_VT, which puts the measured sensitivities in place of 1/2.
proc ::gf::sigma::draw_check {description extraction key supply count seed} {
    set cell [dict get $description name]
    if {![dict exists $extraction arcs $key]} {
        ::gf::fail "$cell: no extraction of $key"
    }
    set arc [dict get $extraction arcs $key]
    if {[llength [dict get $arc chain]] != 1} {
        ::gf::fail "$key: the check takes an arc state of one stage"
    }
    set supply [format %.2f $supply]
    if {![dict exists $arc stages 0 $supply shifts] || ![dict exists $arc stages 0 $supply network]} {
        ::gf::fail "$key: no network reading at $supply V"
    }
    set result [dict get $arc stages 0 $supply]
    set network [network_reading $description [lindex [dict get $arc chain] 0] \
        [dict get $result steps] [dict get $result shifts] "$key at $supply V"]

    # draws, one vector of offsets per device
    set draws {}
    set alters {}
    set index 0
    foreach device [dict get $description transistors] {
        set name [dict get $device name]
        set values [::gf::draw::normals [expr {$seed + $index}] $count]
        set scaled [lmap value $values {format (%.9g) [expr {$value * [dict get $device sigma_vt]}]}]
        lappend draws "compose d_[string tolower $name] values [join $scaled { }]"
        lappend alters "  let offset = d_[string tolower $name]\[sample\]" "  alter vg_$name = \$&offset"
        incr index
    }
    set sources {}
    dict for {other level} [dict get $arc side] {
        lappend sources "vside_$other $other 0 [expr {$level ? $supply : 0}]"
    }
    lassign [::gf::extract::curve_range $supply] start stop step
    set output [lindex [dict get $description outputs] 0]
    set deck [::gf::spice::deck draws [dict create \
        CELL         $cell \
        PIN          [dict get $arc pin] \
        SIDE         [::gf::anchor::side_label [dict get $arc side]] \
        VDD          $supply \
        COUNT        $count \
        SECTION      [::gf::config::get model_section] \
        TEMP         [::gf::config::get temperature] \
        TRANSISTORS  [::gf::extract::cell_lines $description] \
        SIDE_SOURCES [join $sources \n] \
        DRAWS        [join $draws \n] \
        ALTERS       [join $alters \n] \
        START $start STOP $stop STEP $step \
        SENSE        [expr {[dict get $arc sense] eq "negative_unate" ? -1 : 1}] \
        OUTPUT       $output]]
    set optional {}
    for {set sample 0} {$sample < $count} {incr sample} {
        lappend optional draw_vil_$sample draw_vih_$sample
    }
    set outcome [lindex [::gf::spice::run [list [dict create deck $deck expect {} optional $optional \
        name [format "draws-%s-%s-%s-%s-s%d" $cell [dict get $arc pin] \
            [::gf::anchor::side_label [dict get $arc side]] [::gf::extract::supply_label $supply] $seed]]]] 0]
    set measures [dict get $outcome measures]

    set missing {}
    set levels {il {} ih {}}
    for {set sample 0} {$sample < $count} {incr sample} {
        if {![dict exists $measures draw_vil_$sample] || ![dict exists $measures draw_vih_$sample]} {
            lappend missing $sample
            continue
        }
        dict lappend levels il [dict get $measures draw_vil_$sample]
        dict lappend levels ih [dict get $measures draw_vih_$sample]
    }
    set report [dict create supply $supply count $count seed $seed missing $missing \
        folder [dict get $outcome folder]]

    # first-order spread from the measured sensitivities, without the factor 1/2
    set per_volt [sensitivities [dict get $result steps] [dict get $result shifts] \
        [dict keys [dict get $result steps]] "$key at $supply V"]
    set sigmas [dict create]
    foreach device [dict get $description transistors] {
        dict set sigmas [dict get $device name] [dict get $device sigma_vt]
    }
    foreach side {il ih} position {0 1} {
        set sum 0.0
        dict for {device pair} $per_volt {
            set sum [expr {$sum + ([lindex $pair $position] * [dict get $sigmas $device]) ** 2}]
        }
        dict set report linear_$side [expr {sqrt($sum)}]
    }
    foreach side {il ih} {
        set model [expr {[dict get $network sigma_pn_$side] / 2.0}]
        set spread [::gf::stats::deviation [dict get $levels $side]]
        dict set report model_$side $model
        dict set report spread_$side $spread
        dict set report error_$side [expr {100.0 * ($spread / $model - 1.0)}]
    }
    return $report
}

